jewel_drive S-parameters, both ranges, idle and raised array bias
.include ../circuit/jewel_drive.sp
.include jd_package.inc
.param rng=1 iraise=0 ipraise=0 pkg=1 via=30p route=0.3n

* supply, RF ports and returns through the package
vsup sup 0 {vdd}
xpkg rfin rfout range sup rfin_d rfout_d range_d vdd vss vsso jd_package lscale={pkg} lpaddle={via} lroute={route}

* driver, RANGE from a 50 ohm source
xdut rfin_d rfout_d range_d vdd vss vsso jewel_drive
vrange rangesrc 0 {vdd*rng}
rrange rangesrc range 50
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* raised bias: extra replica current lifts each cell to about its mean
* current at OP1dB. ipraise (140u lifts the pre-driver from 5 to about 9 mA)
* is left at 0 here and swept by make ground_sweep.
iraise vdd xdut.xo.vbn dc {iraise}
ipraise vdd xdut.xo.vbp dc {ipraise}

* G2 load probe: the array alone, driven through an ideal DC block
vprobe psup 0 {vdd}
xpbias pvbn pvbp psup 0 jd_bias
xparr pg2 pdrn pvbn prange pvcas_sw psup 0 jd_array
xpdec psup pvcas_sw 0 jd_decouple

xpout pdrn prfout psup 0 jd_outmatch
rpload prfout 0 50
vpg2 pg2src 0 dc 0 ac 1
cpblk pg2src pg2 1
vprange prange 0 {vdd*rng}

.control
set num_threads=1
set wr_singlescale

* high range, idle
op
sp lin 299 0.1e9 15e9
wrdata hi_idle.txt s_1_1 s_2_1 s_1_2 s_2_2
ac lin 1 2e9 2e9
let cg2_hi_pf = imag(-i(vpg2))/(2*pi*2e9)*1e12
let gg2_hi_ms = real(-i(vpg2))*1e3
echo "cg2_hi_pf = $&cg2_hi_pf"
echo "gg2_hi_ms = $&gg2_hi_ms"

* low range, idle
alterparam rng=0
reset
op
sp lin 299 0.1e9 15e9
wrdata lo_idle.txt s_1_1 s_2_1 s_1_2 s_2_2
ac lin 1 2e9 2e9
let cg2_lo_pf = imag(-i(vpg2))/(2*pi*2e9)*1e12
let gg2_lo_ms = real(-i(vpg2))*1e3
echo "cg2_lo_pf = $&cg2_lo_pf"
echo "gg2_lo_ms = $&gg2_lo_ms"

* raised bias, both ranges
alterparam iraise=300u
reset
op
sp lin 299 0.1e9 15e9
wrdata lo_raised.txt s_1_1 s_2_1 s_1_2 s_2_2
alterparam rng=1
reset
op
sp lin 299 0.1e9 15e9
wrdata hi_raised.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
