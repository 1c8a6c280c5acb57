* array block stepped drive, high range, from the pre-driver's Thevenin source
.param rng=1
.include back.inc
.include drive.inc

* The step is held to 10 ps by the tran line. At that step ngspice's default
* reltol read the p1db deck's OP1dB within 0.01 dB and its PAE within 0.05 %
* of the project's 1e-4 at every corner, in under half the time.
.options reltol=1e-3
vref ref vsso 0
xsrc src g2 model_source
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
save v(src) v(g2) v(vsso) v(rfout) i(vsup) v(drn)
tran 5p $&tstop 0 10p
wrdata back_tran.txt v(src)-v(vsso) v(g2)-v(vsso) v(rfout) i(vsup) v(drn)
.endc
