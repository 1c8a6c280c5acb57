* jd_array: sixteen output cells, gate bias and range switch
* Ports G2 DRN VBN RANGE VCAS_SW VDD VSS. VCAS_SW was added to the planned list
* for its outside decoupling.
.subckt jd_array G2 DRN VBN RANGE VCAS_SW VDD VSS

* gate bias, 1 kohm
* The rectified RF moves G2's mean at each change of drive, and G2 returns
* through this resistor and the 14.5 pF DC block ahead of it. 3.2 kohm took
* about 60 ns, so each 12 ns drive step read a gain 0.3 dB low near
* compression. 1 kohm costs 0.2 dB of gain.
xrb VBN G2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.07

* VBN filter, 2 pF
* It keeps the RF on G2 out of the replica diode, whose rectified current
* otherwise pulled G2 down by 70 mV at full drive. Two MIMs of 1 pF,
* since none may be drawn over 30 um.
xcbn1 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23
xcbn2 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23

* range switch
xrsw RANGE VCAS_SW VDD VSS jd_rsw

* cascode gate bus MIMs, 0.8 pF on VDD and 4.1 pF on VCAS_SW
* The 4.1 pF is three equal MIMs, since none may be drawn over 30 um. VCAS_SW
* is a port because it needs about 20 pF in all to hold the switched cascodes'
* gates at RF ground, and the rest sits outside the array.
xcon VDD VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcsw1 VCAS_SW VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=22.38
xcsw2 VCAS_SW VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=22.38
xcsw3 VCAS_SW VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=22.38

* cells 1 to 4, always on
xc1 G2 VDD DRN xc1_x VDD VSS jd_cell
xc2 G2 VDD DRN xc2_x VDD VSS jd_cell
xc3 G2 VDD DRN xc3_x VDD VSS jd_cell
xc4 G2 VDD DRN xc4_x VDD VSS jd_cell

* cells 5 to 16, on with RANGE
xc5 G2 VCAS_SW DRN xc5_x VDD VSS jd_cell
xc6 G2 VCAS_SW DRN xc6_x VDD VSS jd_cell
xc7 G2 VCAS_SW DRN xc7_x VDD VSS jd_cell
xc8 G2 VCAS_SW DRN xc8_x VDD VSS jd_cell
xc9 G2 VCAS_SW DRN xc9_x VDD VSS jd_cell
xc10 G2 VCAS_SW DRN xc10_x VDD VSS jd_cell
xc11 G2 VCAS_SW DRN xc11_x VDD VSS jd_cell
xc12 G2 VCAS_SW DRN xc12_x VDD VSS jd_cell
xc13 G2 VCAS_SW DRN xc13_x VDD VSS jd_cell
xc14 G2 VCAS_SW DRN xc14_x VDD VSS jd_cell
xc15 G2 VCAS_SW DRN xc15_x VDD VSS jd_cell
xc16 G2 VCAS_SW DRN xc16_x VDD VSS jd_cell
.ends jd_array
