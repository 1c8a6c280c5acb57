* jd_bias: constant-gm bias with start-up, VBN and VBP replica outputs
.subckt jd_bias VBN VBP VDD VSS

* constant-gm core
xn1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ array L and current density (31 uA in 3 um)
xn2 pgate ngate rtop VSS sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22 $ 16 units of xn1: gm(xn1) = 1.5/R, and supply and mismatch move the current less than at 4
xr rtop VSS VSS sky130_fd_pr__res_high_po w=1.41 l=17.9 $ 4.41 kohm gives 31 uA at typical
xp1 ngate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ lvt keeps xn2 saturated at 1.54 V, L = 2 for output resistance
xp2 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xp1

* array replica
xp3 VBN pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ two core units, 62.5 uA
xn3 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ a quarter of one 60 um array device

* pre-driver replica
xp4 VBP pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ four core units, 124 uA
xn4 VBP VBP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1/48 of the 384 um pre-driver device, same 4 um fingers

* start-up
xs1 kick VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA once the core runs
xs2 kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xn1, outdraws xs1 once the core runs
xs3 pgate kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up device, pulls pgate down while kick is high

* Without xs4, leakage through xp1 lifts ngate during a slow ramp and the core
* comes up on its own. While kick is high xs4 holds ngate low, so only xs3
* starts the core. At 85 C leakage can still start it below 0.6 V of supply,
* before kick rises.
xs4 ngate kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ at most about 1 uA, less than xs3 pulls while kick is high
.ends
