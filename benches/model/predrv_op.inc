* idle supply current of the block, less its bias core
.include predrv.inc
rdc g2 vsso 10meg

.control
set num_threads=1
op
let idle = -i(vsup) - i(vbmeter)
print idle
.endc
