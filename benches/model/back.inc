* array, stability feedback and output network, G2 to RFOUT
* ipredrv draws the pre-driver's idle current through the package.
.include ../../circuit/jewel_drive.sp
.include package.inc
xarr g2 drn vbn range vcas_sw vdd vsso jd_array
xstab drn g2 vsso jd_stab
xout drn rfout_d vdd vsso jd_outmatch
xbias vbn vbp vddb vss jd_bias
vbmeter vdd vddb 0
xdec vdd vcas_sw vsso jd_decouple
cw_g2 g2 vss 15f
cw_drn drn vsso 20f
cw_vbn vbn vss 10f
cw_vbp vbp vss 10f
cw_rfout rfout_d vsso 20f
rtin rfin 0 50
vrange rangesrc 0 {vdd*rng}
rrange rangesrc range 50
ipredrv vdd vss dc {ipredrv}
