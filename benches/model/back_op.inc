* idle supply current of the block, less its bias core
.param rng=1
.include back.inc

.control
set num_threads=1
op
let idle = -i(vsup) - i(vbmeter)
print idle
.endc
