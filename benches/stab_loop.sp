jewel_drive jd_stab feedback loop gain around the array, Tian probe at its G2 return, both ranges, idle and raised bias
.include ../circuit/jewel_drive.sp
.include jd_package.inc
.param rng=1 iraise=0 ipraise=0 pkg=1

* supply, RF ports and returns through the package
vsup sup 0 {vdd}
xpkg rfin rfout range sup rfin_d rfout_d range_d vdd vss vsso jd_package lscale={pkg}

* 50 ohm source and load, RANGE from a 50 ohm source
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
rload rfout 0 50
vrange rangesrc 0 {vdd*rng}
rrange rangesrc range 50

* driver with jd_stab's return brought out on sb, pre-driver loop closed
xdut rfin_d rfout_d range_d vdd vss vsso g1 g1 g2 sb jewel_drive_open

* raised bias, as in the sparam bench
iraise vdd xdut.vbn dc {iraise}
ipraise vdd xdut.vbp dc {ipraise}

* Tian probe at sb, a voltage run (vprobe 1 V) and a current run (iprobe 1 A)
* The tables hold v(sb) and i(vprobe) of each run.
vprobe sb g2 dc 0 ac 1
iprobe 0 sb dc 0 ac 0

.control
set num_threads=1
set wr_singlescale

* high range, idle
ac lin 1491 0.1e9 15e9
wrdata hi_idle_vrun.txt v(sb) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac lin 1491 0.1e9 15e9
wrdata hi_idle_irun.txt v(sb) i(vprobe)

* low range, idle
alterparam rng=0
reset
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac lin 1491 0.1e9 15e9
wrdata lo_idle_vrun.txt v(sb) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac lin 1491 0.1e9 15e9
wrdata lo_idle_irun.txt v(sb) i(vprobe)

* low range, raised bias
alterparam iraise=300u
reset
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac lin 1491 0.1e9 15e9
wrdata lo_raised_vrun.txt v(sb) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac lin 1491 0.1e9 15e9
wrdata lo_raised_irun.txt v(sb) i(vprobe)

* high range, raised bias
alterparam rng=1
reset
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac lin 1491 0.1e9 15e9
wrdata hi_raised_vrun.txt v(sb) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac lin 1491 0.1e9 15e9
wrdata hi_raised_irun.txt v(sb) i(vprobe)
.endc
.end
