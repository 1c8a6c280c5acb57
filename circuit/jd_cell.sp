* jd_cell: one output cell of the array
* Ports G CG D X VDD VSS. VDD was added to the planned G CG D VSS so that the
* cell's share of C_H returns to the decoupled supply (3.8 V peak across the
* MIM at 1.89 V instead of 5.7 V to VSS). X, the cascode source, is a port so
* that the benches probe the same node name in the schematic and in the
* extracted array.
.subckt jd_cell G CG D X VDD VSS

* common source, L 0.3 for Vth matching (W L 18 um2) and lower Cgd per mA
* At the current peak the cascode leaves about 0.3 V for this device, so it
* is sized to carry the peak in triode: W 60 gives 5 mA at VGS 1.2 V and
* VDS 0.3 V (table nfet_01v8_l0p3_vds0p3). Idle 0.25 mA, about 4 uA/um.
xcs X G VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48

* cascode, gate at VDD or off, takes the drain peak near 3 VDD (Vdg 3.8 V)
* W 200 keeps VGS near 1.2 V at 6 mA (table nfet_g5v0d10v5_l0p5); wider adds
* drain capacitance that the class-J network can no longer absorb.
xcas D CG X VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20
+ ad=50 as=55 pd=210 ps=231

* 1/16 of C_H, about 33 fF, tops the devices up to the drain capacitance that
* sets Z(2 f0); bottom plate on the decoupled supply
xch D VDD sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
.ends jd_cell
