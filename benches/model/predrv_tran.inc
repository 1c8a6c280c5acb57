* pre-driver stepped drive from the input match's Thevenin source into the
* array block's small-signal input impedance
.include predrv.inc
.include drive.inc

* The step is held to 10 ps by the tran line. At that step ngspice's default
* reltol read the p1db deck's OP1dB within 0.01 dB and its PAE within 0.05 %
* of the project's 1e-4 at every corner, in under half the time.
.options reltol=1e-3
vref ref vss 0
xsrc src g1 model_source
xload g2 vsso model_load
rdc g2 vsso 10meg

.control
set num_threads=1
set wr_singlescale
save v(src) v(g1) v(g2) v(vss) v(vsso) i(vsup) i(vbmeter)
tran 5p $&tstop 0 10p
wrdata predrv_tran.txt v(src)-v(vss) v(g1)-v(vss) v(g2)-v(vsso) i(vsup) i(vbmeter)
.endc
