* jd_array: sixteen output cells, gate bias and range switch
.subckt jd_array G2 DRN VBN RANGE VDD VSS

* gate bias, 3.3 kohm into 1.33 pF of G2, about 4.4 ns
xrb VBN G2 VSS sky130_fd_pr__res_high_po w=1 l=9

* VBN filter, 2 pF
* It keeps the RF on G2 out of the replica diode, whose rectified current
* otherwise pulled G2 down by 70 mV at full drive.
xcbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* range switch
xrsw RANGE VCAS_SW VDD VSS jd_rsw

* cascode gate bus MIMs, 0.8 and 4.1 pF
xcon VDD VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcsw VCAS_SW VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* cells 1 to 4, always on
xc1 G2 VDD DRN VDD VSS jd_cell
xc2 G2 VDD DRN VDD VSS jd_cell
xc3 G2 VDD DRN VDD VSS jd_cell
xc4 G2 VDD DRN VDD VSS jd_cell

* cells 5 to 16, on with RANGE
xc5 G2 VCAS_SW DRN VDD VSS jd_cell
xc6 G2 VCAS_SW DRN VDD VSS jd_cell
xc7 G2 VCAS_SW DRN VDD VSS jd_cell
xc8 G2 VCAS_SW DRN VDD VSS jd_cell
xc9 G2 VCAS_SW DRN VDD VSS jd_cell
xc10 G2 VCAS_SW DRN VDD VSS jd_cell
xc11 G2 VCAS_SW DRN VDD VSS jd_cell
xc12 G2 VCAS_SW DRN VDD VSS jd_cell
xc13 G2 VCAS_SW DRN VDD VSS jd_cell
xc14 G2 VCAS_SW DRN VDD VSS jd_cell
xc15 G2 VCAS_SW DRN VDD VSS jd_cell
xc16 G2 VCAS_SW DRN VDD VSS jd_cell
.ends jd_array
