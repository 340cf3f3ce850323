* RC source under the load steps, for the wrdata format
vsrc src 0 0.25
r1 src vout 50
c1 vout 0 10n
vsense vout load 0
iload load 0 pwl(0 0 5u 0 5.01u 100u 15u 100u 15.01u 0 25u 0 25.01u -100u 35u -100u 35.01u 0)

.control
set num_threads=1
tran 2n 45u 0 2n
wrdata loadstep.txt v(vout)
wrdata loadcurrent.txt i(vsense)
.endc

.end
