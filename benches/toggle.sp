jewel_drive range toggle, 2.0 GHz at -20 dBm, RANGE high, low, high from a settled bias
.include ../circuit/jewel_drive.sp
.include jd_package.inc

* timing
* The run starts from the operating point with the tone already on, so only
* the rectified RF moves G2 at first; the high range is read in its last
* 100 ns before the falling edge. Each range is then held for 650 ns: the
* settled value is read in the last 50 ns, checked flat against the 50 ns
* before, so any settling time up to about 550 ns can be read, past the
* toggle_settle limit of 500 ns. Settling has taken 88 to 166 ns.
.param tfall=250n trise=900n

* Under RF the default reltol takes steps about twice as long as the project's
* 1e-4, and this bench only compares the output with itself. At tt the step
* read within 0.02 dB and the settling within 40 ns of a run at 1e-4, while
* the gain of each range read 0.3 dB high.
.options reltol=1e-3

* supply, RF ports and returns through the package
vsup sup 0 {vdd}
xpkg rfin rfout range sup rfin_d rfout_d range_d vdd vss vsso jd_package

* driver
xdut rfin_d rfout_d range_d vdd vss vsso jewel_drive

* 2.0 GHz, 63.2 mV EMF from 50 ohm is -20 dBm available
vrf rfsrc 0 dc 0 sin(0 63.2m 2g 0)
rrf rfsrc rfin 50
rload rfout 0 50

* RANGE through 50 ohm, low and high again with 1 ns edges
vrange rangesrc 0 pwl(0 {vdd} {tfall} {vdd} {tfall+1n} 0 {trise} 0 {trise+1n} {vdd})
rrange rangesrc range 50

.control
set num_threads=1
set wr_singlescale
save v(rfout) v(range) v(xdut.xo.vcas_sw) v(xdut.g2)
tran 1n 1.55u 0 1n
wrdata toggle.txt v(rfout) v(range) v(xdut.xo.vcas_sw) v(xdut.g2)
.endc
.end
