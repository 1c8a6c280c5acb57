* jd_predrv: resistive-feedback pre-driver with a tuned load on the G2 bus
* Ports G1 FB OUT VBP VDD VSS. FB, added to the planned list, is the feedback
* return, tied to G1 at the level above, so that a testbench can open the loop.
.subckt jd_predrv G1 FB OUT VBP VDD VSS

* input termination and gate bias
* VBP is decoupled here, so the 140 ohm bias resistor also terminates G1.
xrg VBP G1 VSS sky130_fd_pr__res_high_po w=4 l=0.5
xcvbp VBP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* common source, 6 mA at 31 uA/um, gm/ID 9, about 50 mS (table nfet_01v8_l0p15)
xm1 d1 G1 src VSS sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48
+ ad=27.84 as=29.0 pd=205.92 ps=214.5

* degeneration, 17 ohm; the VBP replica carries 31 times the value
xrs src VSS VSS sky130_fd_pr__res_high_po w=64 l=2

* cascode, gate held at VDD through 1.35 kohm and 0.2 pF
* W 400 keeps the thin-oxide drain above 0.5 V at 6 mA (VGS 1.02 V at
* 15 uA/um, table nfet_g5v0d10v5_l0p5); the drain swings to 2.4 V.
xm2 D G1c d1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40
+ ad=100 as=105 pd=420 ps=441
xcg G1c VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrcg VDD G1c VSS sky130_fd_pr__res_high_po w=1 l=3

* tuned load, resonates the 1.33 pF of G2 and the cascode drain near 2 GHz
xl1 VDD D ind_q10 l=2.8n

* damping, 440 ohm
xrd VDD D VSS sky130_fd_pr__res_high_po w=2 l=1.5

* feedback, 5.3 kohm in series with a MIM so that it carries no DC
xrf D rfmid VSS sky130_fd_pr__res_high_po w=1 l=15
xcf rfmid FB sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* output DC block, 12 pF
* With 3.2 pF the block and the 1.33 pF of G2 formed a divider that cost
* 30 % of the swing at the array's gates.
xcc D OUT sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
.ends jd_predrv
