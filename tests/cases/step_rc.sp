* RC step response for the wrdata format
vin vin 0 pwl(0 0.15 1u 0.15 1.002u 0.35 11u 0.35 11.002u 0.15)
r1 vin vout 1k
c1 vout 0 300p

.control
set num_threads=1
tran 2n 20u 0 2n
wrdata settle.txt v(vin) v(vout)
.endc

.end
