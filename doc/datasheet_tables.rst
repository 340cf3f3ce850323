.. Typed out by tools/datasheet.py from the runs named below. Rerun it rather than edit.

Runs
----

=====  =============================================================================================================================================
Label  Run                                                                                                                                          
=====  =============================================================================================================================================
[A]    signoff run signoff/tidbuf.toml on sources 120946d763fc, 2026-12-25                                                                          
[B]    signoff sim signoff/tidbuf.toml loop noise settle startup offset iq range psrr replica screen --schematic on sources 120946d763fc, 2026-12-25
[C]    signoff run signoff/tidbuf_core.toml on sources 120946d763fc, 2026-12-25                                                                     
[D]    signoff sim signoff/tidbuf.toml psrr zout loadstep --corner tt,ss_hot,ss_cold,ff_cold on sources 120946d763fc, 2026-12-25                    
=====  =============================================================================================================================================

Amplifier
---------

======================================================  ===================================  ==================  =========================================================  =========================================================
Figure                                                  Limit                                Model               Schematic                                                  Extracted                                                
======================================================  ===================================  ==================  =========================================================  =========================================================
DC open-loop gain at 0.25 V                             at least 85 dB (stretch 95 dB)                           98.3 (ss_hot vref=0.25) [B]                                98.3 (ss_hot vref=0.25) [A]                              
DC open-loop gain at 0.15 and 0.35 V                    at least 85 dB                                           95.9 (ss_hot vref=0.15) [B]                                95.9 (ss_hot vref=0.15) [A]                              
Unity-gain frequency, 150 pF                            at least 1.5 MHz                     1.62 (ss_hot) [A]   1.62 (ss_hot cload=150p vref=0.35) [B]                     1.63 (ss_hot cload=150p vref=0.35) [A]                   
Phase margin, 150 and 50 pF                             at least 50 deg                      63.5 (ff_cold) [A]  64.3 (ff_cold cload=150p vref=0.35) [B]                    62.7 (ff_cold cload=150p vref=0.35) [A]                  
Gain margin, 150 and 50 pF                              at least 8 dB                                            11.8 (ff_cold cload=150p vref=0.35) [B]                    10.2 (ff_cold cload=150p vref=0.35) [A]                  
Gain at ff, 125 C, 1.08 and 1.32 V                      at least 85 dB                                           91.5 (ff_cold cload=150p temp=125 vdd=1.08 vref=0.15) [B]  91.5 (ff_cold cload=150p temp=125 vdd=1.08 vref=0.15) [A]
Unity-gain frequency at ff, 125 C                       at least 1.5 MHz                                         2.06 (ff_cold cload=150p temp=125 vdd=1.08 vref=0.15) [B]  2.06 (ff_cold cload=150p temp=125 vdd=1.08 vref=0.15) [A]
Phase margin at ff, 125 C                               at least 50 deg                                          63.0 (ff_cold cload=150p temp=125 vdd=1.08 vref=0.35) [B]  61.3 (ff_cold cload=150p temp=125 vdd=1.08 vref=0.35) [A]
Phase margin of the core alone                          at least 50 deg                                                                                                     63.1 (ff_cold cload=150p) [C]                            
Input-referred noise, 10 Hz to 100 kHz                  at most 25 uVrms (stretch 15 uVrms)                      20.2 (ss_hot) [B]                                          20.2 (ss_hot) [A]                                        
1% settling, rising step, 150 pF                        at most 4 us                         0.326 (ss_hot) [A]  0.336 (ss_hot) [B]                                         0.329 (ss_hot) [A]                                       
1% settling, falling step, 150 pF                       at most 4 us                         0.327 (ss_hot) [A]  0.375 (ss_hot) [B]                                         0.367 (ss_hot) [A]                                       
1% settling, rising step, 50 pF                         at most 4 us                                             0.426 (ss_hot cload=50p) [B]                               0.422 (ss_hot cload=50p) [A]                             
1% settling, falling step, 50 pF                        at most 4 us                                             0.421 (ss_hot cload=50p) [B]                               0.416 (ss_hot cload=50p) [A]                             
Overshoot, rising step, 150 and 50 pF                   at most 5 %                                              0.813 (ff_cold cload=150p) [B]                             1.16 (ff_cold cload=150p) [A]                            
Overshoot, falling step, 150 and 50 pF                  at most 5 %                                              0.161 (ss_hot cload=150p) [B]                              0.178 (ff_cold cload=150p) [A]                           
Start-up after the supply                               at most 10 us                                            1.45 (ss_cold) [B]                                         1.49 (ss_cold) [A]                                       
Input offset, 3 sigma of 30 samples                     within ±6 mV                                             -145 (tt) [B]                                              -1.85 (tt) [A]                                           
Supply current, IREF excluded                           at most 240 uA                                           114 (tt) [B]                                               114 (tt) [A]                                             
Supply current, project's budget                        at most 120 uA (stretch 100 uA)                          114 (tt cload=150p) [B]                                    114 (tt cload=150p) [A]                                  
Supply-current peaks in the rising step, 150 and 50 pF  at most 1                                                1.00 (tt cload=150p) [B]                                   1.00 (tt cload=150p) [A]                                 
Phase margin, held 100 uA sourced and sunk              at least 50 deg                                          61.8 (ss_hot cload=150p iload=100u) [B]                    61.0 (ss_hot cload=150p iload=100u) [A]                  
Largest gain from VDD to VOUT, 10 Hz to 100 MHz         at most 0 dB (stretch -10 dB)                            -25.2 (ss_hot cload=150p) [B]                              -23.8 (ff_cold cload=150p) [A]                           
Gain from VDD to VOUT at 100 kHz                        at most -30 dB                                           -35.1 (ss_hot cload=150p) [B]                              -35.0 (ss_hot cload=150p) [A]                            
Replica of v1 back within 2% after a kick               at most 1 us                                             0.645 (ss_hot range=0) [B]                                 0.657 (ss_hot range=0) [A]                               
Replica of v1, swing past its level                     at most 15 %                                             0.108 (ss_hot range=0) [B]                                 0.116 (ss_hot range=0) [A]                               
Model UGF against the transistors                       at most 10 %                         0.958 (ss_hot) [A]                                                                                                                      
======================================================  ===================================  ==================  =========================================================  =========================================================

High load range
---------------

Every figure below ran with RANGE high.

======================================  ================  ===============================================  ===============================================
Figure                                  Limit             Schematic                                        Extracted                                      
======================================  ================  ===============================================  ===============================================
DC open-loop gain, 0.15 to 0.35 V       at least 85 dB    95.9 (ss_hot cload=500p range=1 vref=0.15) [B]   95.9 (ss_hot cload=500p range=1 vref=0.15) [A] 
Unity-gain frequency, 500 pF            at least 0.4 MHz  0.537 (ss_hot cload=500p range=1 vref=0.35) [B]  0.538 (ss_hot cload=500p range=1 vref=0.35) [A]
Phase margin, 150 and 500 pF            at least 50 deg   69.3 (ss_hot cload=500p range=1 vref=0.35) [B]   68.6 (ss_hot cload=500p range=1 vref=0.35) [A] 
Gain margin, 150 and 500 pF             at least 8 dB     18.0 (ss_cold cload=150p range=1 vref=0.15) [B]  16.6 (ss_cold cload=150p range=1 vref=0.15) [A]
Input-referred noise, 10 Hz to 100 kHz  at most 25 uVrms  20.5 (ss_hot cload=500p range=1) [B]             20.5 (ss_hot cload=500p range=1) [A]           
1% settling, rising step, 500 pF        at most 4 us      1.05 (ss_hot cload=500p range=1) [B]             1.04 (ss_hot cload=500p range=1) [A]           
1% settling, falling step, 500 pF       at most 4 us      1.26 (ss_hot cload=500p range=1) [B]             1.25 (ss_hot cload=500p range=1) [A]           
Overshoot, worse edge, 500 pF           at most 5 %       0.675 (ss_hot cload=500p range=1) [B]            0.779 (ss_hot cload=500p range=1) [A]          
Start-up after the supply, 500 pF       at most 10 us     2.49 (ss_cold cload=500p range=1) [B]            2.54 (ss_cold cload=500p range=1) [A]          
Supply current, IREF excluded           at most 240 uA    114 (tt cload=500p range=1) [B]                  114 (tt cload=500p range=1) [A]                
Supply current, project's budget        at most 120 uA    114 (tt cload=500p range=1) [B]                  114 (tt cload=500p range=1) [A]                
Largest gain from VDD to VOUT, 500 pF   at most 0 dB      -25.4 (ss_hot cload=500p range=1) [B]            -25.0 (ss_hot cload=500p range=1) [A]          
Move of VOUT when RANGE changes         at most 5 mV      6.67 (ss_cold) [B], pending                      6.96 (ss_cold) [A], pending                    
Back within 1 mV after RANGE changes    at most 4 us      0.433 (ss_hot) [B]                               0.434 (ss_hot) [A]                             
======================================  ================  ===============================================  ===============================================

Screen
------

The comparator, the transmission gates and the strobe buffer stay schematics, so their rows have a schematic figure only, from the run of the whole buffer.

===========================================  ==============  ============================  ===================
Figure                                       Limit           Schematic                     Extracted core     
===========================================  ==============  ============================  ===================
Screen at typical, PASS below and not above  at least 1      1.00 (tt) [B]                 1.00 (tt) [A]      
Screen at every corner                       at least 1      1.00 (tt) [B]                 1.00 (tt) [A]      
Strobe after TEST rises                      4 to 4.1 us     4.05 (ss_hot) [B]             4.05 (ss_cold) [A] 
Margin at the strobe, VOUT less VTH          at least 8 mV   10.0 (tt) [B]                 10.0 (ss_cold) [A] 
Kick on VTH in the whole circuit             at most 1.5 mV  0.666 (ff_cold) [B]           0.666 (ff_cold) [A]
Comparator offset at 0.25 V, 3 sigma         within ±6 mV    -2.75 (tt) [A]                                   
Comparator offset at 0.35 V, 3 sigma         within ±6 mV    -2.59 (tt vin=0.35) [A]                          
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
Setup slack, slow corner                     at least 0 ns  18.1 (tt) [A] 
Hold slack, slow corner                      at least 0 ns  1.16 (tt) [A] 
Setup slack, fast corner                     at least 0 ns  18.9 (tt) [A] 
Hold slack, fast corner                      at least 0 ns  0.194 (tt) [A]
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
