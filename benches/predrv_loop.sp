jewel_drive pre-driver feedback loop gain, Tian probe at the FB return, both ranges
.include ../circuit/jewel_drive.sp
.include jd_package.inc
.param rng=1 pkg=1

* supply, RF ports and returns through the package
vsup sup 0 {vdd}
xpkg rfin rfout range sup rfin_d rfout_d range_d vdd vss vsso jd_package lscale={pkg}

* 50 ohm source and load, RANGE from a 50 ohm source
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
rload rfout 0 50
vrange rangesrc 0 {vdd*rng}
rrange rangesrc range 50

* driver with the feedback return brought out on fb, jd_stab closed
xdut rfin_d rfout_d range_d vdd vss vsso g1 fb g2 g2 jewel_drive_open

* Tian probe at fb, a voltage run (vprobe 1 V) and a current run (iprobe 1 A)
* V is v(fb) and I is i(vprobe), suffixed v or i by run
* Tian's general result, return-ratio sign: T = X/(1-X), X = 2(Iv Vi - Vv Ii) + Vv + Ii
vprobe fb g1 dc 0 ac 1
iprobe 0 fb dc 0 ac 0

.control
set num_threads=1
set wr_singlescale

* high range, voltage then current injection
ac dec 100 10e6 20e9
wrdata hi_vrun.txt v(fb) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 100 10e6 20e9
wrdata hi_irun.txt v(fb) i(vprobe)

* low range
alterparam rng=0
reset
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 100 10e6 20e9
wrdata lo_vrun.txt v(fb) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 100 10e6 20e9
wrdata lo_irun.txt v(fb) i(vprobe)
.endc
.end
