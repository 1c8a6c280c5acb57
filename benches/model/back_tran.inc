* array block stepped drive, high range, from the pre-driver's Thevenin source
.param rng=1
.include back.inc
.include drive.inc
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
