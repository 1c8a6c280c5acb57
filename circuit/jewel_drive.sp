* jewel_drive: NB-IoT transmit driver, top level
.subckt jewel_drive RFIN RFOUT RANGE VDD VSS
xo RFIN RFOUT RANGE VDD VSS G1 G1 G2 G2 jewel_drive_open
.ends jewel_drive

* The driver with the pre-driver's feedback return on FB and jd_stab's return
* on SB, so that the loop-gain testbenches can open either loop. jewel_drive
* ties FB to G1 and SB to G2.
.subckt jewel_drive_open RFIN RFOUT RANGE VDD VSS G1 FB G2 SB

* chain
xin RFIN G1 VSS jd_inmatch
xpd G1 FB G2 VBP VDDP VSS jd_predrv
xarr G2 DRN VBN RANGE VDD VSS jd_array
xstab DRN SB VSS jd_stab
xout DRN RFOUT VDD VSS jd_outmatch
xbias VBN VBP VDD VSS jd_bias

* supply decoupling, 100 pF, holds VDD against the choke's RF current and
* is more than 20 times the MIM on VCAS_SW
xdec1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec4 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec5 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec6 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec7 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec8 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=79 l=79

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
xdecp1 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp2 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp3 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp4 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp5 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp6 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp7 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp8 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp9 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp10 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecp11 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads
cw_g1 G1 VSS 15f
cw_g2 G2 VSS 40f
cw_drn DRN VSS 60f
cw_vbn VBN VSS 10f
cw_vbp VBP VSS 10f
cw_rfin RFIN VSS 20f
cw_rfout RFOUT VSS 20f
.ends jewel_drive_open
