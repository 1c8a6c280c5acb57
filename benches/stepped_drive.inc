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

* stepped source in three parts from pstart: na steps of pa dB, each ta long,
* then nb steps of pb dB, each tb long, then nc steps of pc dB, each tc long.
* Every step is a whole number of periods, so the amplitude changes at a zero
* crossing. The rectified drive moves the bias at G1 and G2 with tens of ns,
* so the steps near compression are held longer than the others.
.param tsplit={na*ta} tsplit2={na*ta + nb*tb} tstop={na*ta + nb*tb + nc*tc}
.param pb0={na*pa} pc0={na*pa + nb*pb}
bsrc src 0 v = time < tstop ? a0*pow(10, (time < tsplit ? floor(time/ta)*pa : time < tsplit2 ? pb0 + floor((time - tsplit)/tb)*pb : pc0 + floor((time - tsplit2)/tc)*pc)/20)*sin(2*pi*f0*time) : 0
rsrc src rfin 50
