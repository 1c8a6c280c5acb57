* jd_cell: one output cell of the array
* Ports G CG D VDD VSS. VDD was added to the planned G CG D VSS so that the
* cell's share of C_H returns to the decoupled supply (3.8 V peak across the
* MIM at 1.89 V instead of 5.7 V to VSS).
.subckt jd_cell G CG D VDD VSS

* common source: L 0.3 for Vth matching (W L 10.8 um2) and lower Cgd per mA,
* W 36 carries 6 mA peak above a 0.35 V drain (table nfet_01v8_l0p3_vds0p3),
* 0.25 mA idle at 6.9 uA/um, gm/ID 14 (table nfet_01v8_l0p3, VGS 0.75 V)
xcs x G VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48

* cascode: gate at VDD or off, takes the 5.7 V drain peak (Vdg 3.8 V),
* W 150 carries 6 mA at 40 uA/um, VGS near 1.3 V (table nfet_g5v0d10v5_l0p5)
xcas D CG x VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20
+ ad=50 as=55 pd=210 ps=231

* 1/16 of C_H, 33 fF, tops up the 75 fF of the devices to 110 fF a cell;
* bottom plate on the decoupled supply
xch D VDD sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
.ends jd_cell
