* the whole driver on transistors, in 12 ns steps of 1 dB as the block runs
.param pstart=-20 pa=1 na=30 ta=12n pb=1 nb=0 tb=12n pc=1 nc=0 tc=12n
.include ../stepped_drive.inc

* The step is held to 10 ps by the tran line. At that step ngspice's default
* reltol read the p1db deck's OP1dB within 0.01 dB and its PAE within 0.05 %
* of the project's 1e-4 at every corner, in under half the time.
.options reltol=1e-3

.control
set num_threads=1
set wr_singlescale
save v(src) v(rfout) i(vsup) v(xdut.g1) v(xdut.g2) v(vss) v(vsso)
tran 5p 360n 0 10p
wrdata whole_tran.txt v(src) v(rfout) i(vsup) v(xdut.g1)-v(vss) v(xdut.g2)-v(vsso)
.endc
