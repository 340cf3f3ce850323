* One-pole loop gain for the wrdata format
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 15.91549431u

.control
set num_threads=1
ac dec 20 0.1 1e9
let t = 1e5 * v(out)
wrdata loop.txt t
.endc

.end
