jewel_drive compression: stepped 2.0 GHz drive, high range
.param pstart=-20 pstep=1 nstep=30 tstep=12n
.include stepped_drive.inc

.control
set num_threads=1
set wr_singlescale
save v(src) v(rfout) i(vsup) v(vdd) v(vss) v(vsso) v(xdut.xo.drn) v(xdut.g2) v(xdut.g1)
+ v(xdut.xo.vddp) v(xdut.xo.xarr.xc1_x) v(xdut.xo.xarr.xc16_x) v(xdut.xo.vcas_sw)
+ v(xdut.xo.xpd.d) v(xdut.xo.xpd.d1) v(xdut.xo.xpd.gcas) v(xdut.xo.xout.mid)
+ @r.xdut.xo.xout.xlch.rs[i] @r.xdut.xo.xpd.xl1.rs[i] v(xdut.xo.xstab.mid) v(rfout_d)
tran 5p 360n 0 10p
wrdata p1db.txt v(src) v(rfout) i(vsup) v(vdd) v(vss) v(vsso) v(xdut.xo.drn) v(xdut.g2) v(xdut.g1)
+ v(xdut.xo.vddp) v(xdut.xo.xarr.xc1_x) v(xdut.xo.xarr.xc16_x) v(xdut.xo.vcas_sw)
+ v(xdut.xo.xpd.d) v(xdut.xo.xpd.d1) v(xdut.xo.xpd.gcas) v(xdut.xo.xout.mid)
+ @r.xdut.xo.xout.xlch.rs[i] @r.xdut.xo.xpd.xl1.rs[i] v(xdut.xo.xstab.mid) v(rfout_d)
.endc
.end
