jewel_drive function from power-up, 2.0 GHz at -20 dBm, RANGE high, low, high
.include ../circuit/jewel_drive.sp
.include jd_package.inc

* timing
* The bias settles in about 600 ns after the ramp without RF, which costs
* little simulation time. RF starts at 500 ns, and the rectified RF then
* moves G1 and G2 for up to about 250 ns at the slow corners. The gain is read in the last 20 ns
* before each range edge and before the end. The low range is read 100 ns
* after its edge, before it has settled, so the settled step and the settling
* time come from the toggle bench.
.param tramp=100n trf=500n tfall=1000n trise=1100n

* supply, RF ports and returns through the package
vsup sup 0 pwl(0 0 {tramp} {vdd})
xpkg rfin rfout range sup rfin_d rfout_d range_d vdd vss vsso jd_package

* driver
xdut rfin_d rfout_d range_d vdd vss vsso jewel_drive

* 2.0 GHz from trf, 63.2 mV EMF from 50 ohm is -20 dBm available
vrf rfsrc 0 dc 0 sin(0 63.2m 2g {trf})
rrf rfsrc rfin 50
rload rfout 0 50

* RANGE through 50 ohm, rises with the supply, then low and high again with 1 ns edges
vrange rangesrc 0 pwl(0 0 {tramp} {vdd} {tfall} {vdd} {tfall+1n} 0 {trise} 0 {trise+1n} {vdd})
rrange rangesrc range 50

.control
set num_threads=1
set wr_singlescale
save v(rfout) v(range)

* The step is left to the truncation-error control, which takes 1 ns steps
* while the bias settles and about 12 ps under RF.
tran 1n 1.2u 0 1n
wrdata function.txt v(rfout) v(range)
.endc
.end
