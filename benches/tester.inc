* Tester in normal mode
* tester levels on VTEST and VTH
vvtest vtest_src 0 0.35
rvtest vtest_src vtest 1k
cvtest vtest 0 2p
vvth vth_src 0 {vref - 0.01}
rvth vth_src vth 1k
cvth vth 0 2p

* screen idle, TEST and strobe low behind 50 Ohm
vtest_drive test_src 0 0
rtest test_src test 50
vstrobe strobe_src 0 0
rstrobe strobe_src strobe 50
