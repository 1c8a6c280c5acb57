jewel_drive quiescent supply power from power-up, high range, no RF
.include ../circuit/jewel_drive.sp
.include jd_package.inc

.param tramp=100n

* supply, RF ports and returns through the package
vsup sup 0 pwl(0 0 {tramp} {vdd})
xpkg rfin rfout range sup rfin_d rfout_d range_d vdd vss vsso jd_package

* driver, input source at 0 V
xdut rfin_d rfout_d range_d vdd vss vsso jewel_drive
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
rload rfout 0 50

* RANGE high through 50 ohm, rises with the supply
vrange rangesrc 0 pwl(0 0 {tramp} {vdd})
rrange rangesrc range 50

.control
set num_threads=1
save v(sup) i(vsup)

* The bias can take about 1 us to start after the ramp, so we average
* over the last 100 ns of 2 us.
tran 100p 2u 0 1n
let psup_mw = -v(sup) * i(vsup) * 1e3
meas tran pq_mw avg psup_mw from=1.9u to=2u
.endc
.end
