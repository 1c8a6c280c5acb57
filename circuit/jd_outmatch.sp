* jd_outmatch: class-J load network from the array drain to the 50 ohm PA input
.subckt jd_outmatch DRN RFOUT VDD VSS

* choke, resonates the drain capacitance and gives the inductive half of Ropt (1 + j)
xlch VDD DRN ind_q10 l=1.63n

* series tank near 2 f0 (3.8 GHz), isolates the load from the drain at the second harmonic
* 2.28 nH rather than 1 nH: the tank's parallel resistance at 2 f0 grows with
* its inductance, and it sits beside the drain in Re Z(2 f0).
xlt DRN mid ind_q10 l=2.28n
xct DRN mid sky130_fd_pr__cap_mim_m3_1 w=19.14 l=19.14

* series capacitor, also the DC block, about 2.7 pF
* With the tank and the RFOUT bond and lead (1.0 nH) it sets the angle of
* Z(f0) at 45 deg. Three MIMs, the size that the tank's MIM is near.
xcs1 mid RFOUT sky130_fd_pr__cap_mim_m3_1 w=21.0 l=21.0
xcs2 mid RFOUT sky130_fd_pr__cap_mim_m3_1 w=21.0 l=21.0
xcs3 mid RFOUT sky130_fd_pr__cap_mim_m3_1 w=21.0 l=21.0

* RFOUT damping, 50 ohm and 0.2 pF to VSS
* With the package at twice its inductance the output was nearly lossless
* near 7 GHz, and K fell to 0.95 at ss_cold with the raised bias. The trap
* keeps this branch off DRN at 2 f0, and it takes about 1.5 % of the power
* at f0.
xsnr1 RFOUT snub VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xsnr2 RFOUT snub VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xsnc snub VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
.ends jd_outmatch
