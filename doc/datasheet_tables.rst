.. Typed out by tools/datasheet.py from the runs named below. Rerun it rather than edit.

Runs
----

=====  ====================================================================================================================
Label  Run                                                                                                                 
=====  ====================================================================================================================
[A]    signoff run signoff/tidbuf.toml on commit 7ccae77, 2026-12-24                                                       
[B]    signoff sim --schematic signoff/tidbuf.toml loop noise settle startup offset iq screen on commit 6be4963, 2026-12-24
[C]    signoff run signoff/tidbuf_core.toml on commit 7ccae77, 2026-12-24                                                  
=====  ====================================================================================================================

Amplifier
---------

======================================  ===================================  ==================  =========================================================  =========================================================
Figure                                  Limit                                Model               Schematic                                                  Extracted                                                
======================================  ===================================  ==================  =========================================================  =========================================================
DC open-loop gain at 0.25 V             at least 85 dB (stretch 95 dB)                           109 (ss_hot vref=0.25) [B]                                 109 (ss_hot vref=0.25) [A]                               
DC open-loop gain at 0.15 and 0.35 V    at least 85 dB                                           105 (ss_hot vref=0.15) [B]                                 106 (ss_hot vref=0.15) [A]                               
Unity-gain frequency, 150 pF            at least 1.5 MHz                     2.09 (ss_hot) [A]   2.18 (ss_hot cload=150p vref=0.15) [B]                     2.18 (ss_hot cload=150p vref=0.15) [A]                   
Phase margin, 150 and 50 pF             at least 50 deg                      64.1 (ff_cold) [A]  65.4 (ff_cold cload=150p vref=0.15) [B]                    63.3 (ff_cold cload=150p vref=0.15) [A]                  
Gain margin, 150 and 50 pF              at least 8 dB                                            10.8 (ff_cold cload=150p vref=0.15) [B]                    10.3 (ff_cold cload=150p vref=0.15) [A]                  
Gain at ff, 125 C, 1.08 and 1.32 V      at least 85 dB                                           98.4 (ff_cold cload=150p temp=125 vdd=1.08 vref=0.15) [B]  99.5 (ff_cold cload=150p temp=125 vdd=1.08 vref=0.15) [A]
Unity-gain frequency at ff, 125 C       at least 1.5 MHz                                         2.62 (ff_cold cload=150p temp=125 vdd=1.08 vref=0.15) [B]  2.62 (ff_cold cload=150p temp=125 vdd=1.08 vref=0.15) [A]
Phase margin at ff, 125 C               at least 50 deg                                          62.2 (ff_cold cload=150p temp=125 vdd=1.32 vref=0.35) [B]  60.4 (ff_cold cload=150p temp=125 vdd=1.32 vref=0.35) [A]
Phase margin of the core alone          at least 50 deg                                                                                                     63.4 (ff_cold cload=150p) [C]                            
Input-referred noise, 10 Hz to 100 kHz  at most 25 uVrms (stretch 15 uVrms)                      16.9 (ss_hot) [B]                                          16.9 (ss_hot) [A]                                        
1% settling, rising step, 150 pF        at most 4 us                         0.385 (ss_hot) [A]  0.677 (ss_hot) [B]                                         0.678 (ss_hot) [A]                                       
1% settling, falling step, 150 pF       at most 4 us                         0.286 (ss_hot) [A]  0.470 (ss_hot) [B]                                         0.449 (ss_hot) [A]                                       
1% settling, rising step, 50 pF         at most 4 us                                             0.404 (ss_hot cload=50p) [B]                               0.417 (ff_cold cload=50p) [A]                            
1% settling, falling step, 50 pF        at most 4 us                                             0.471 (ss_hot cload=50p) [B]                               0.461 (ss_hot cload=50p) [A]                             
Start-up after the supply               at most 10 us                                            1.34 (ff_cold) [B]                                         1.39 (ff_cold) [A]                                       
Input offset, 3 sigma of 30 samples     within ±6 mV                                             1.37 (tt) [B]                                              1.43 (tt) [A]                                            
Supply current, IREF excluded           at most 240 uA                                           127 (tt) [B]                                               127 (tt) [A]                                             
Model UGF against the transistors       at most 10 %                         4.49 (ss_hot) [A]                                                                                                                       
======================================  ===================================  ==================  =========================================================  =========================================================

Screen
------

The comparator, the transmission gates and the strobe buffer stay schematics, so their rows have a schematic figure only, from the run of the whole buffer.

===========================================  ==============  ============================  ===================
Figure                                       Limit           Schematic                     Extracted core     
===========================================  ==============  ============================  ===================
Screen at typical, PASS below and not above  at least 1      1.00 (tt) [B]                 1.00 (tt) [A]      
Screen at every corner                       at least 1      1.00 (tt) [B]                 1.00 (tt) [A]      
Strobe after TEST rises                      4 to 4.1 us     4.05 (tt) [B]                 4.05 (tt) [A]      
Kick on VTH in the whole circuit             at most 1.5 mV  0.666 (ff_cold) [B]           0.666 (ff_cold) [A]
Comparator offset at 0.25 V, 3 sigma         within ±6 mV    -3.53 (tt) [A]                                   
Comparator offset at 0.35 V, 3 sigma         within ±6 mV    3.21 (tt vin=0.35) [A]                           
Comparator decision for 2 mV                 at most 100 ns  19.4 (ss_hot vin=0.15) [A]                       
Comparator decides both signs                at least 1      1.00 (tt vin=0.15) [A]                           
Comparator held at FAIL while TEST is low    at least 1      1.00 (tt vin=0.15) [A]                           
Kick on VTH at the comparator                at most 1.5 mV  0.684 (ff_cold vin=0.35) [A]                     
Transmission-gate on-resistance at 0.35 V    at most 2 kOhm  0.627 (ss_cold) [A]                              
Strobe rise at the comparator                at most 1 ns    0.178 (ss_hot) [A]                               
Strobe fall at the comparator                at most 1 ns    0.166 (ss_hot) [A]                               
===========================================  ==============  ============================  ===================

Sequencer
---------

===========================================  =============  ==============
Figure                                       Limit          RTL and flow  
===========================================  =============  ==============
Screen testbench around the model, failures  at most 0      0 (tt) [A]    
Screen testbench, checks made                at least 10    64.0 (tt) [A] 
Sequencer testbench, failures                at most 0      0 (tt) [A]    
Unknown outputs after reset                  at most 0      0 (tt) [A]    
Detailed-route violations                    at most 0      0 (tt) [A]    
Setup slack, slow corner                     at least 0 ns  18.7 (tt) [A] 
Hold slack, slow corner                      at least 0 ns  0.885 (tt) [A]
Setup slack, fast corner                     at least 0 ns  19.2 (tt) [A] 
Hold slack, fast corner                      at least 0 ns  0.200 (tt) [A]
Derate applied                               at least 5 %   5.00 (tt) [A] 
===========================================  =============  ==============

Layout rules of the project's own
---------------------------------

=============================================  =============  ==================
Figure                                         Limit          Drawn core        
=============================================  =============  ==================
Farthest N+ point from a substrate tie (LU.b)  at most 20 um  pending, see below
Places under the wide-line space               at most 0      pending, see below
=============================================  =============  ==================
