jewel_drive compression: stepped 2.0 GHz drive, high range, and a held tone near IP1dB
.param pstart=-20 pa=2 na=7 ta=12n pb=1 nb=9 tb=40n pc=2 nc=3 tc=16n
.include stepped_drive.inc

* Both runs hold the step to 5 ps at ngspice's default reltol. At the
* project's 1e-4 with a 10 ps limit, the truncation-error control took 2.5 to
* 5 ps under full drive and up to 10 ps below it, and the bench took 3323 s
* at tt on a core of its own. Here it took 1866 s at ss_hot, where V2/V1 read 0.3021
* (0.3022 at 1e-4 with 5 ps, 0.3003 at 1e-4 with 10 ps, 0.2990 at the default
* reltol with 10 ps), OP1dB 0.002 dB lower, PAE 0.02 % lower and the stepped
* against held gain 0.003 dB further apart than at 1e-4 with 10 ps.
.options reltol=1e-3

.control
set num_threads=1
set wr_singlescale
save v(src) v(rfout) i(vsup) v(vdd) v(vss) v(vsso) v(xdut.xo.drn) v(xdut.g2) v(xdut.g1)
+ v(xdut.xo.vddp) v(xdut.xo.xarr.xc1_x) v(xdut.xo.xarr.xc16_x) v(xdut.xo.vcas_sw)
+ v(xdut.xo.xpd.d) v(xdut.xo.xpd.d1) v(xdut.xo.xpd.gcas) v(xdut.xo.xout.mid)
+ @r.xdut.xo.xout.xlch.rs[i] @r.xdut.xo.xpd.xl1.rs[i] v(xdut.xo.xstab.mid) v(rfout_d)
+ @r.xdut.xo.xout.xlt.rs[i] v(xdut.xo.xout.snub) @r.xdut.xo.xout.xsnr1.rbody[i] @r.xdut.xo.xout.xsnr2.rbody[i]
tran 5p 492n 0 5p
wrdata p1db.txt v(src) v(rfout) i(vsup) v(vdd) v(vss) v(vsso) v(xdut.xo.drn) v(xdut.g2) v(xdut.g1)
+ v(xdut.xo.vddp) v(xdut.xo.xarr.xc1_x) v(xdut.xo.xarr.xc16_x) v(xdut.xo.vcas_sw)
+ v(xdut.xo.xpd.d) v(xdut.xo.xpd.d1) v(xdut.xo.xpd.gcas) v(xdut.xo.xout.mid)
+ @r.xdut.xo.xout.xlch.rs[i] @r.xdut.xo.xpd.xl1.rs[i] v(xdut.xo.xstab.mid) v(rfout_d)
+ @r.xdut.xo.xout.xlt.rs[i] v(xdut.xo.xout.snub) @r.xdut.xo.xout.xsnr1.rbody[i] @r.xdut.xo.xout.xsnr2.rbody[i]

* first step 1 dB under its small-signal gain, from the output swing in the
* last 2 ns of each step
let ns = 19
let gain = vector(19)
let drive = vector(19)
let k = 0
while k < ns
  if k < 7
    let tend = (k + 1) * 12n
    let drive[k] = -20 + 2 * k
  else
    if k < 16
      let tend = 84n + (k - 6) * 40n
      let drive[k] = -6 + (k - 7)
    else
      let tend = 444n + (k - 15) * 16n
      let drive[k] = 3 + 2 * (k - 16)
    end
  end
  let tbegin = tend - 2n
  meas tran swing PP v(rfout) from=$&tbegin to=$&tend
  let gain[k] = 20 * log10(swing / 2) - 10 * log10(8 * 50 * 1e-3) - drive[k]
  let k = k + 1
end
let k = 1
let held = drive[ns - 1]
let found = 0
while k < ns
  if found = 0
    if gain[k] < gain[0] - 1
      let held = drive[k]
      let found = 1
    end
  end
  let k = k + 1
end
echo "held_dbm = $&held"

* the held tone from the quiescent point, 250 ns: G2 returns through 1 kohm
* and the replica's 1/gm against about 17 pF (about 35 ns), and G1's bias
* pole is slower still (about 55 ns), so the bench prints the last 50 ns' drift
alterparam pstart = $&held
alterparam na = 0
alterparam nb = 1
alterparam tb = 400n
alterparam nc = 0
reset
save v(src) v(rfout) i(vsup) v(xdut.g2) v(xdut.g1)
tran 5p 250n 0 5p
wrdata p1db_held.txt v(src) v(rfout) i(vsup) v(xdut.g2) v(xdut.g1)
.endc
.end
