* pre-driver with its bias, supply filter and decoupling, G1 to G2
* The bias core is fed through vbmeter so that its current can be taken off
* the pre-driver's. iarray draws the array block's idle current through the
* package, as the array does on the chip.
.include ../../circuit/jewel_drive.sp
.include package.inc
xpd g1 g1 g2 vbp vddp vss jd_predrv
xbias vbn vbp vddb vss jd_bias
vbmeter vdd vddb 0
xdec vdd vcas_sw vsso jd_decouple
rcsw vcas_sw vdd 1k
xfilt vdd vddp vss vsso jd_vddp_filter
cw_g1 g1 vss 15f
cw_vbn vbn vss 10f
cw_vbp vbp vss 10f
iarray vdd vsso dc {iarray}
rtin rfin 0 50
rtout rfout 0 50
