jewel_drive RANGE toggled at full drive: supply dip and cascode stress
.include ../circuit/jewel_drive.sp
.param f0=2e9 pin=-8
.param a0={sqrt(8*50*1e-3*pow(10,pin/10))}

* supply and return through the package
vsup sup 0 {vdd}
xlvdd sup vdd ind_q10 l=1n
xlvss vss 0 ind_q10 l=0.15n
xlvsso vsso 0 ind_q10 l=0.15n

* driver at full drive, RANGE high, low from 60 ns, high again from 120 ns
xdut rfin rfout range vdd vss vsso jewel_drive
vrange rangesrc 0 pwl(0 {vdd} 60n {vdd} 61n 0 120n 0 121n {vdd})
rrange rangesrc range 50
rload rfout 0 50
vsrc src 0 sin(0 {a0} {f0})
rsrc src rfin 50

.control
set num_threads=1
save v(vdd) v(vsso) v(rfout) v(xdut.xo.drn) v(xdut.xo.vcas_sw)
tran 5p 180n 0 10p
let vsupply = v(vdd) - v(vsso)
let vdg_switched = v(xdut.xo.drn) - v(xdut.xo.vcas_sw)
let vdg_on = v(xdut.xo.drn) - v(vdd)
meas tran vdd_before avg vsupply from=40n to=58n
meas tran vdd_min_fall min vsupply from=58n to=100n
meas tran vdd_min_rise min vsupply from=118n to=160n
meas tran peak_vdg_switched_v max vdg_switched from=20n to=180n
meas tran peak_vdg_on_v max vdg_on from=20n to=180n
let vdd_dip_fall_mv = (vdd_before - vdd_min_fall) * 1e3
let vdd_dip_rise_mv = (vdd_before - vdd_min_rise) * 1e3
echo "vdd_dip_fall_mv = $&vdd_dip_fall_mv"
echo "vdd_dip_rise_mv = $&vdd_dip_rise_mv"
.endc
.end
