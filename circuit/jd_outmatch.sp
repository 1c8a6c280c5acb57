* jd_outmatch: class-J load network from the array drain to the 50 ohm PA input
.subckt jd_outmatch DRN RFOUT VDD VSS

* choke, resonates the drain capacitance and gives the inductive half of Ropt (1 + j)
xlch VDD DRN ind_q10 l=1.30n

* series tank at 2 f0, isolates the load from the drain at the second harmonic
xlt DRN mid ind_q10 l=1.0n
xct DRN mid sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1

* series capacitor, also the DC block, 10 pF
xcs mid RFOUT sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
.ends jd_outmatch
