jewel_drive gain step at the power the radio runs at: both ranges on the same stepped drive
.include ../circuit/jewel_drive.sp
.include jd_package.inc
.param f0=2e9
.param pstart=-20 pa=2 na=5 ta=12n pb=1 nb=10 tb=24n
.param a0={sqrt(8*50*1e-3*pow(10,pstart/10))}
.param tsplit={na*ta} tstop={na*ta + nb*tb}

* Two drivers make the run twice as slow, so it takes ngspice's default
* reltol, as the toggle bench does. Both ranges see the same truncation
* error, and the step is their difference.
.options reltol=1e-3

* one supply, and a package and driver for each range
vsup sup 0 {vdd}
xpkg_hi rfin_hi rfout_hi range_hi sup rfin_d_hi rfout_d_hi range_d_hi vdd_hi vss_hi vsso_hi jd_package
xpkg_lo rfin_lo rfout_lo range_lo sup rfin_d_lo rfout_d_lo range_d_lo vdd_lo vss_lo vsso_lo jd_package
xhi rfin_d_hi rfout_d_hi range_d_hi vdd_hi vss_hi vsso_hi jewel_drive
xlo rfin_d_lo rfout_d_lo range_d_lo vdd_lo vss_lo vsso_lo jewel_drive

* RANGE through 50 ohm, high and low
vrange_hi rangesrc_hi 0 {vdd}
rrange_hi rangesrc_hi range_hi 50
vrange_lo rangesrc_lo 0 0
rrange_lo rangesrc_lo range_lo 50
rload_hi rfout_hi 0 50
rload_lo rfout_lo 0 50

* one stepped EMF into both, as in the p1db bench: 2 dB steps of 12 ns, then
* 1 dB steps of 24 ns from -10 dBm. Six dB under compression the rectified
* drive moves G2 a quarter as much as at IP1dB, and both ranges move alike.
bsrc src 0 v = time < tstop ? a0*pow(10, (time < tsplit ? floor(time/ta)*pa : na*pa + floor((time - tsplit)/tb)*pb)/20)*sin(2*pi*f0*time) : 0
rsrc_hi src rfin_hi 50
rsrc_lo src rfin_lo 50

.control
set num_threads=1
set wr_singlescale
save v(src) v(rfout_hi) v(rfout_lo) v(xhi.g2) v(xlo.g2)
tran 5p 300n 0 10p
wrdata opstep.txt v(src) v(rfout_hi) v(rfout_lo) v(xhi.g2) v(xlo.g2)
.endc
.end
