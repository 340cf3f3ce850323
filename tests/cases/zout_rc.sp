* RC output impedance for the wrdata format
itest 0 out dc 0 ac 1
r1 out 0 1k
c1 out 0 159.1549431n

.control
set num_threads=1
ac dec 40 1 1g
let z = v(out)
wrdata zout.txt z
.endc

.end
