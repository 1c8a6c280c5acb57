jd_bias start-up from a 1 us and a 1 ms supply ramp
* icore is the typical core current. rcore is xr at 27 C, tt: the core current
* is read from the drop across it, since no probe source may go inside jd_bias.
.include ../circuit/ind_q10.sp
.include jd_package.inc
.param icore=30.9u
.param rcore=4414
.param tramp=1u
.csparam icore={icore}
.csparam rcore={rcore}

* supply and return through the package, the other pins terminated
vsupply supply 0 pwl(0 0 {tramp} {vdd})
xpkg rfin rfout range supply rfin_d rfout_d range_d VDD VSS VSSO jd_package
rtin rfin 0 50
rtout rfout 0 50
rtrange range 0 50

xbias VBN VBP VDD VSS jd_bias

* array G2 bus: VBN filter MIM, Rb, gate capacitance
xcbn1 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23
xcbn2 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23
xrg2 VBN g2 VSS sky130_fd_pr__res_high_po w=1.41 l=13.14
xcg2 g2 VSS sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6

* pre-driver gate: VBP decoupling MIM, input termination, gate and match capacitance
xcvbp VBP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrg1 VBP g1 VSS sky130_fd_pr__res_high_po w=2 l=0.5
xcg1 g1 VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18

.control
set num_threads=1
foreach ramp 1e-6 1e-3
  alterparam tramp=$ramp
  reset
  if $ramp < 1e-5
    tran 10n 40u 0 10n
  else
    tran 0.5u 1.04m 0 0.5u
  end

  let vblock = v(VDD) - v(VSS)
  let icell = (v(xbias.rtop) - v(VSS)) / rcore
  let n = length(time)
  let ifinal = icell[n-1]
  let vfinal = vblock[n-1]

  * settling from the 90 % point of the block's own supply
  if ifinal < icore/5
    echo "note: core dead, final current $&ifinal A"
  else
    let above = vblock ge 0.9*vfinal
    let t90 = vecmin(time + (1 - above))
    let outside = abs(icell/ifinal - 1) gt 0.05
    let tleave = vecmax(outside*time)
    let settle = (tleave - t90 + abs(tleave - t90))/2*1e6
    echo "settle_us = $&settle"
  end
end

let ibias = -i(vsupply)[n-1]*1e6
let vbn = v(VBN)[n-1] - v(VSS)[n-1]
let vbp = v(VBP)[n-1] - v(VSS)[n-1]
echo "ibias_ua = $&ibias"
echo "vbn_v = $&vbn"
echo "vbp_v = $&vbp"
.endc
.end
