* stepped 2.0 GHz EMF: a0 raised by pstep dB every tstep, each step a whole
* number of periods, so that the amplitude changes at a zero crossing
.param f0=2e9
.csparam tstop={nstep*tstep}
bsrc src ref v = time < nstep*tstep ? a0*pow(10, floor(time/tstep)*pstep/20)*sin(2*pi*f0*time) : 0
