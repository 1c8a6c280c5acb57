* Shared testbench circuit: the driver in the high range, driven from 50 ohm by
* a 2.0 GHz tone whose available power steps from pstart by pstep every tstep.

.include ../circuit/jewel_drive.sp
.include jd_package.inc
.param f0=2e9
.param a0={sqrt(8*50*1e-3*pow(10,pstart/10))}

* supply, RF ports and returns through the package
vsup sup 0 {vdd}
xpkg rfin rfout range sup rfin_d rfout_d range_d vdd vss vsso jd_package

* driver in the high range, RANGE from a 50 ohm source
xdut rfin_d rfout_d range_d vdd vss vsso jewel_drive
vrange rangesrc 0 {vdd}
rrange rangesrc range 50
rload rfout 0 50

* stepped source in two parts: na steps of pa dB, each ta long, from pstart,
* then nb steps of pb dB, each tb long. Every step is a whole number of
* periods, so the amplitude changes at a zero crossing. The rectified drive
* moves the bias at G1 and G2 with tens of ns, so the steps near compression
* are held longer than the small-signal ones.
.param tsplit={na*ta} tstop={na*ta + nb*tb}
bsrc src 0 v = time < tstop ? a0*pow(10, (time < tsplit ? floor(time/ta)*pa : na*pa + floor((time - tsplit)/tb)*pb)/20)*sin(2*pi*f0*time) : 0
rsrc src rfin 50
