jewel_drive RANGE toggled at full drive: supply dip and cascode stress
.include ../circuit/jewel_drive.sp
.include jd_package.inc
.param f0=2e9 pin=6
.param a0={sqrt(8*50*1e-3*pow(10,pin/10))}

* supply, RF ports and returns through the package
vsup sup 0 {vdd}
xpkg rfin rfout range sup rfin_d rfout_d range_d vdd vss vsso jd_package

* driver at full drive (6 dB past the input 1 dB point at ff_cold), RANGE
* high, low from 60 ns, high again from 120 ns
xdut rfin_d rfout_d range_d vdd vss vsso jewel_drive
vrange rangesrc 0 pwl(0 {vdd} 60n {vdd} 61n 0 120n 0 121n {vdd})
rrange rangesrc range 50
rload rfout 0 50
vsrc src 0 sin(0 {a0} {f0})
rsrc src rfin 50

.control
set num_threads=1
save v(vdd) v(vsso) v(rfout) v(rfout_d) v(xdut.xo.drn) v(xdut.xo.vcas_sw) v(xdut.g2)
+ v(xdut.xo.xarr.xc1_x) v(xdut.xo.xarr.xc16_x) v(xdut.xo.xout.mid)
tran 5p 180n 0 10p
let vsupply = v(vdd) - v(vsso)
let vdg_switched = v(xdut.xo.drn) - v(xdut.xo.vcas_sw)
let vdg_on = v(xdut.xo.drn) - v(vdd)
meas tran vdd_before avg vsupply from=40n to=58n
meas tran vdd_min_fall min vsupply from=58n to=100n
meas tran vdd_min_rise min vsupply from=118n to=160n
meas tran peak_vdg_switched_v max vdg_switched from=20n to=180n
meas tran peak_vdg_on_v max vdg_on from=20n to=180n

* the other devices and MIMs that RANGE moves
let vds_cs_on = v(xdut.xo.xarr.xc1_x) - v(vsso)
let vds_cs_switched = v(xdut.xo.xarr.xc16_x) - v(vsso)
let vgs_cs = v(xdut.g2) - v(vsso)
let vgd_cs_switched = v(xdut.g2) - v(xdut.xo.xarr.xc16_x)
let vds_cas_switched = v(xdut.xo.drn) - v(xdut.xo.xarr.xc16_x)
let vgs_cas_switched = v(xdut.xo.vcas_sw) - v(xdut.xo.xarr.xc16_x)
let vsw_n = v(xdut.xo.vcas_sw) - v(vsso)
let vsw_p = v(vdd) - v(xdut.xo.vcas_sw)
let vmim_out = v(xdut.xo.xout.mid) - v(rfout_d)
meas tran peak_cell_cs_vds_on_v max vds_cs_on from=20n to=180n
meas tran peak_cell_cs_vds_sw_v max vds_cs_switched from=20n to=180n
meas tran peak_cell_cs_vgs_v max vgs_cs from=20n to=180n
meas tran peak_cell_cs_vgd_sw_v max vgd_cs_switched from=20n to=180n
meas tran peak_cell_cas_vds_sw_v max vds_cas_switched from=20n to=180n
meas tran peak_cell_cas_vgs_sw_v max vgs_cas_switched from=20n to=180n
meas tran peak_rsw_n_vds_v max vsw_n from=20n to=180n
meas tran peak_rsw_p_vsd_v max vsw_p from=20n to=180n
meas tran peak_mim_out_v max vmim_out from=20n to=180n
let vdd_dip_fall_mv = (vdd_before - vdd_min_fall) * 1e3
let vdd_dip_rise_mv = (vdd_before - vdd_min_rise) * 1e3
echo "vdd_dip_fall_mv = $&vdd_dip_fall_mv"
echo "vdd_dip_rise_mv = $&vdd_dip_rise_mv"
.endc
.end
