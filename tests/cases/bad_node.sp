RC with a print of a missing node
v1 in 0 dc 1
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1
op
let gain = v(nowhere) / v(in)
echo "gain = $&gain"
.endc
.end
