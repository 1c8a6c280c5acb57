* jd_predrv: resistive-feedback pre-driver with a tuned load on the G2 bus
* Ports G1 FB OUT VBP VDD VSS. FB, added to the planned list, is the feedback
* return, tied to G1 at the level above, so that a testbench can open the loop.
.subckt jd_predrv G1 FB OUT VBP VDD VSS

* gate bias, 2.5 kohm from the decoupled VBP
* With 10 kohm G1 settled with about 200 ns (a pole near 0.8 MHz) against the
* 14 pF on G1. 2.5 kohm costs about 0.1 dB of gain.
xrg VBP G1 VSS sky130_fd_pr__res_high_po w=1.41 l=10.5
xcvbp1 VBP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvbp2 VBP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvbp3 VBP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* common source, no degeneration
* 5.4 mA in 384 um, about 14 uA/um and gm/ID 12 (table nfet_01v8_l0p15)
xm1 d1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=384 l=0.15 nf=96
+ ad=55.68 as=56.84 pd=411.8 ps=420.4

* cascode, gate on VDD
* W 1000 keeps its Vgs low at the current peaks, when d1 would otherwise
* fall under 0.2 V and put xm1 in triode.
xm2 D gcas d1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100
+ ad=250 as=255 pd=1050 ps=1071
xrcg VDD gcas VSS sky130_fd_pr__res_high_po w=1.41 l=3

* cascode gate return, 58 ohm in series with the MIM
* With the gate held only by the MIM, the VSS bonds in its return made the
* cascode's input resistance negative near 11 GHz: |S11| reached 1.39 at
* ff_cold with the package at twice its inductance. 160 ohm also held the
* stage at its 9 mA of OP1dB, but cost 1.6 dB of OP1dB at ss_hot.
xrcd1 gcas gcm VSS sky130_fd_pr__res_high_po w=5.73 l=0.77
xrcd2 gcas gcm VSS sky130_fd_pr__res_high_po w=5.73 l=0.77
xcg1 gcm VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tuned load, resonates G2 and the cascode drain near 2 GHz
xl1 VDD D ind_q10 l=4.0n

* feedback, 325 ohm in series with 3.6 pF
xrf1 D rfmid VSS sky130_fd_pr__res_high_po w=1.41 l=1.61
xrf2 D rfmid VSS sky130_fd_pr__res_high_po w=1.41 l=1.61
xcf1 rfmid FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 rfmid FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output DC block, 14.5 pF
xcc1 D OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 D OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 D OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 D OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 D OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc6 D OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc7 D OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc8 D OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends jd_predrv
