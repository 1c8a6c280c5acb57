jewel_drive RANGE toggled at full drive: supply dip and recovery, bias and cascode stress
.include ../circuit/jewel_drive.sp
.include jd_package.inc
.param f0=2e9 pin=6
.param a0={sqrt(8*50*1e-3*pow(10,pin/10))}

* timing
* The run starts from the operating point with the tone already on. Under
* full drive G2 and VBN settle with about 100 ns at ss_cold, so RANGE stays
* high for 400 ns before it toggles, and each range is then held for 80 ns.
* The stress peaks are read from 300 ns, once the bias is within a few mV.
* The measures below repeat these times as numbers, since .control does not
* expand parameters, so change them together.
.param tfall=400n trise=480n

* supply, RF ports and returns through the package
vsup sup 0 {vdd}
xpkg rfin rfout range sup rfin_d rfout_d range_d vdd vss vsso jd_package

* driver at full drive (6 dB past the input 1 dB point at ff_cold), RANGE
* high, then low, then high again with 1 ns edges
xdut rfin_d rfout_d range_d vdd vss vsso jewel_drive
vrange rangesrc 0 pwl(0 {vdd} {tfall} {vdd} {tfall+1n} 0 {trise} 0 {trise+1n} {vdd})
rrange rangesrc range 50
rload rfout 0 50
vsrc src 0 sin(0 {a0} {f0})
rsrc src rfin 50

.control
set num_threads=1
set wr_singlescale
save v(vdd) v(vsso) v(vss) v(range) v(rfout_d) v(xdut.xo.drn) v(xdut.xo.vcas_sw) v(xdut.g2)
+ v(xdut.xo.xarr.xc1_x) v(xdut.xo.xarr.xc16_x) v(xdut.xo.xout.mid)
+ v(xdut.xo.vddp) v(xdut.xo.vbn) v(xdut.xo.vbp)
tran 5p 560n 0 10p

* supply dip at each edge, below the average before the toggle
let vsupply = v(vdd) - v(vsso)
meas tran vdd_before avg vsupply from=380n to=398n
meas tran vdd_min_fall min vsupply from=398n to=440n
meas tran vdd_min_rise min vsupply from=478n to=520n
let vdd_dip_fall_mv = (vdd_before - vdd_min_fall) * 1e3
let vdd_dip_rise_mv = (vdd_before - vdd_min_rise) * 1e3
echo "vdd_dip_fall_mv = $&vdd_dip_fall_mv"
echo "vdd_dip_rise_mv = $&vdd_dip_rise_mv"

* cascode drain to gate, switched and always-on cells
let vdg_switched = v(xdut.xo.drn) - v(xdut.xo.vcas_sw)
let vdg_on = v(xdut.xo.drn) - v(vdd)
meas tran peak_vdg_switched_v max vdg_switched from=300n to=560n
meas tran peak_vdg_on_v max vdg_on from=300n to=560n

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
meas tran peak_cell_cs_vds_on_v max vds_cs_on from=300n to=560n
meas tran peak_cell_cs_vds_sw_v max vds_cs_switched from=300n to=560n
meas tran peak_cell_cs_vgs_v max vgs_cs from=300n to=560n
meas tran peak_cell_cs_vgd_sw_v max vgd_cs_switched from=300n to=560n
meas tran peak_cell_cas_vds_sw_v max vds_cas_switched from=300n to=560n
meas tran peak_cell_cas_vgs_sw_v max vgs_cas_switched from=300n to=560n
meas tran peak_rsw_n_vds_v max vsw_n from=300n to=560n
meas tran peak_rsw_p_vsd_v max vsw_p from=300n to=560n
meas tran peak_mim_out_v max vmim_out from=300n to=560n

* supply, pre-driver supply and bias, each on its own ground, for the post-processing
let vddp = v(xdut.xo.vddp) - v(vss)
let vbn = v(xdut.xo.vbn) - v(vsso)
let vbp = v(xdut.xo.vbp) - v(vss)
let g2 = v(xdut.g2) - v(vsso)
wrdata toggle_full.txt vsupply v(range) vddp vbn vbp g2
.endc
.end
