* Behavioural stand-ins for the offset search

* strobe buffer without delay
.subckt tidbuf_strobe VDD VSS IN OUT
bout OUT VSS v=v(IN,VSS)
.ends

* sampling comparator with a set trip point
* Mode 0 compares VIN - VTH with standin_offset, mode 1 holds DECISION high, mode 2 holds it at half
* the supply, mode 3 holds it low. Modes are told apart by thresholds, because {standin_mode} == 3
* came out false in ngspice with the parameter at 3. DECISION follows only while STROBE is high and
* holds afterwards, so a search that reads it before the strobe sees the low state of the operating
* point. TEST low clears the held decision, as the latch does, so a search that leaves TEST low reads
* low at every trial.
.subckt tidbuf_comp VDD VSS VIN VTH STROBE TEST DECISION
btarget TARGET VSS v={standin_mode} > 2.5 ? 0 : ({standin_mode} > 1.5 ? 0.5 * v(VDD,VSS) : ({standin_mode} > 0.5 ? v(VDD,VSS) : (v(VIN,VTH) > {standin_offset} ? v(VDD,VSS) : 0)))
bcharge VSS HOLD i=v(TEST,VSS) < 0.5 * v(VDD,VSS) ? -1m * v(HOLD,VSS) : (v(STROBE,VSS) > 0.5 * v(VDD,VSS) ? 1m * (v(TARGET,VSS) - v(HOLD,VSS)) : 0)
chold HOLD VSS 1p
rhold HOLD VSS 1e12
bout DECISION VSS v=v(HOLD,VSS)
.ends
