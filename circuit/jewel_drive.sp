* jewel_drive: NB-IoT transmit driver, top level
.subckt jewel_drive RFIN RFOUT RANGE VDD VSS VSSO
xo RFIN RFOUT RANGE VDD VSS VSSO G1 G1 G2 G2 jewel_drive_open
.ends jewel_drive

* The driver with the pre-driver's feedback return on FB and jd_stab's return
* on SB, so that the loop-gain testbenches can open either loop. jewel_drive
* ties FB to G1 and SB to G2.
.subckt jewel_drive_open RFIN RFOUT RANGE VDD VSS VSSO G1 FB G2 SB

* Two grounds, each with its own bond: VSS for the input, pre-driver and bias,
* VSSO for the array, its load and the supply decoupling. On one bond the
* array's current moved the pre-driver's source against RFIN, a reverse path
* that took K to 0.63 with the raised bias. VDDP is decoupled to VSSO so that
* G2 moves with the array's sources and the VSSO bond does not degenerate the
* array.

* chain
xin RFIN G1 VSS jd_inmatch
xpd G1 FB G2 VBP VDDP VSS jd_predrv
xarr G2 DRN VBN RANGE VCAS_SW VDD VSSO jd_array
xstab DRN SB VSSO jd_stab
xout DRN RFOUT VDD VSSO jd_outmatch
xbias VBN VBP VDD VSS jd_bias

* supply decoupling and the pre-driver's supply filter
xdec VDD VCAS_SW VSSO jd_decouple
xfilt VDD VDDP VSS VSSO jd_vddp_filter

* estimated wire loads between blocks
* The drawn array's own wiring comes from its extraction, so G2 and DRN carry
* only the runs to the pre-driver and to the output network's pads.
cw_g1 G1 VSS 15f
cw_g2 G2 VSS 15f
cw_drn DRN VSSO 20f
cw_vbn VBN VSS 10f
cw_vbp VBP VSS 10f
cw_rfin RFIN VSS 20f
cw_rfout RFOUT VSSO 20f
.ends jewel_drive_open

.subckt jd_decouple VDD VCAS_SW VSSO

* supply decoupling, 100 pF, holds VDD against the choke's RF current and
* takes the charge of the 20 pF or so on VCAS_SW at a RANGE edge
xdec1 VDD VSSO sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec2 VDD VSSO sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec3 VDD VSSO sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec4 VDD VSSO sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec5 VDD VSSO sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec6 VDD VSSO sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec7 VDD VSSO sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec8 VDD VSSO sky130_fd_pr__cap_mim_m3_1 w=79 l=79

* VCAS_SW decoupling, 16 pF beside the array's own 4.1 pF
* With 4.1 pF alone, VCAS_SW swung 0.46 V at full drive, and the twelve
* switched cells gave 1.1 dB less power at ss_hot and a narrower step.
xcsw1 VCAS_SW VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw2 VCAS_SW VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw3 VCAS_SW VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw4 VCAS_SW VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw5 VCAS_SW VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw6 VCAS_SW VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw7 VCAS_SW VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw8 VCAS_SW VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw9 VCAS_SW VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends jd_decouple

.subckt jd_vddp_filter VDD VDDP VSS VSSO

* pre-driver supply filter, 12.6 ohm and 20 pF
* The output stage's RF current on VDD reached the tuned load and added
* about 1 dB to the high range only, which widened the gain step.
xrfilt1 VDD VDDP VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrfilt2 VDD VDDP VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrfilt3 VDD VDDP VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrfilt4 VDD VDDP VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrfilt5 VDD VDDP VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrfilt6 VDD VDDP VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrfilt7 VDD VDDP VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrfilt8 VDD VDDP VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xdecp1 VDDP VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp2 VDDP VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp3 VDDP VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp4 VDDP VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp5 VDDP VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp6 VDDP VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp7 VDDP VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp8 VDDP VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp9 VDDP VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp10 VDDP VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp11 VDDP VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends jd_vddp_filter
