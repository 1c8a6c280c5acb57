* jd_outmatch: class-J load network from the array drain to the 50 ohm PA input
.subckt jd_outmatch DRN RFOUT VDD VSS

* choke, resonates the drain capacitance and gives the inductive half of Ropt (1 + j)
xlch VDD DRN ind_q10 l=1.30n

* series tank at 2 f0, isolates the load from the drain at the second harmonic
xlt DRN mid ind_q10 l=1.0n
xct DRN mid sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1

* series capacitor, also the DC block, 3.9 pF
* With the RFOUT bond and lead (1.0 nH) in series it has the reactance of the
* former 10 pF at 2.0 GHz. Three MIMs, since none may be drawn over 30 um.
xcs1 mid RFOUT sky130_fd_pr__cap_mim_m3_1 w=25.4 l=25.4
xcs2 mid RFOUT sky130_fd_pr__cap_mim_m3_1 w=25.4 l=25.4
xcs3 mid RFOUT sky130_fd_pr__cap_mim_m3_1 w=25.4 l=25.4
.ends jd_outmatch
