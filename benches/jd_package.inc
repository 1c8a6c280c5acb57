* jd_package: 16-lead 3 x 3 mm QFN with an exposed paddle, as bonded for jewel-drive
*
* Board side: RFIN RFOUT RANGE SUP, and the board ground (node 0) under the paddle.
* Die side: RFIN_D RFOUT_D RANGE_D VDD_D VSS_D VSSO_D. lscale multiplies every
* inductance of the package, for the assembly sweep, lpaddle is the
* inductance of the paddle's via array, and lroute that of the on-die route
* to the second edge's VSSO pads.
*
* Bond wires are 25 um gold at 1 nH per mm, with 0.18 ohm per mm, the skin
* resistance at 2 GHz. Coupling between parallel bonds is the ratio of the
* mutual inductance of two parallel wires of that length at the pad pitch to
* the self inductance of one (Neumann's formula, wire radius 12.5 um).
.subckt jd_package RFIN RFOUT RANGE SUP RFIN_D RFOUT_D RANGE_D VDD_D VSS_D VSSO_D lscale=1 lpaddle=30p
+ lroute=0.3n

* RFIN, RFOUT and RANGE: lead 0.3 nH, one 0.7 mm bond, 0.13 ohm of bond and
* 0.02 ohm of lead
* The RF bonds are absorbed into the input match and the output network.
llin RFIN rfin_l {0.3n*lscale}
lbin rfin_l rfin_b {0.7n*lscale}
rbin rfin_b RFIN_D 0.15
llout RFOUT rfout_l {0.3n*lscale}
lbout rfout_l rfout_b {0.7n*lscale}
rbout rfout_b RFOUT_D 0.15
llrange RANGE range_l {0.3n*lscale}
lbrange range_l range_b {0.7n*lscale}
rbrange range_b RANGE_D 0.15

* VDD: lead 0.3 nH, two 1.0 mm bonds on pads 100 um apart
llvdd SUP vdd_l {0.3n*lscale}
lbvdd1 vdd_l vdd_b1 {1.0n*lscale}
rbvdd1 vdd_b1 VDD_D 0.18
lbvdd2 vdd_l vdd_b2 {1.0n*lscale}
rbvdd2 vdd_b2 VDD_D 0.18
kvdd lbvdd1 lbvdd2 0.48

* grounds: 0.6 mm downbonds to the paddle from pads at 100 um pitch
* On the first edge, pads 1 to 8 are VSSO, pads 9 to 13 are left empty, and
* pads 14 and 15 are VSS. The VSS bonds couple to the VSSO bonds, so VSS
* follows part of the voltage that the load current drops across the VSSO
* bonds. That sets how much the high range loses to the ground return against
* the low range (architecture page, section Grounds and package).
* Pads 31, 33, 35 and 37, on the die edge beside the array and at right
* angles to the first row, add four VSSO bonds that do not couple to it. They
* shorten the array's return without moving that balance: with eight VSSO
* bonds alone, K fell to 0.75 near 3 GHz at ff_cold with every inductance
* doubled. They reach the array through an on-die route, lroute (0.3 nH, a
* 0.4 mm strip of top metal 50 um wide), which is not scaled with the package.
lg1 VSSO_D g1 {0.6n*lscale}
rg1 g1 paddle 0.11
lg2 VSSO_D g2 {0.6n*lscale}
rg2 g2 paddle 0.11
lg3 VSSO_D g3 {0.6n*lscale}
rg3 g3 paddle 0.11
lg4 VSSO_D g4 {0.6n*lscale}
rg4 g4 paddle 0.11
lg5 VSSO_D g5 {0.6n*lscale}
rg5 g5 paddle 0.11
lg6 VSSO_D g6 {0.6n*lscale}
rg6 g6 paddle 0.11
lg7 VSSO_D g7 {0.6n*lscale}
rg7 g7 paddle 0.11
lg8 VSSO_D g8 {0.6n*lscale}
rg8 g8 paddle 0.11
lg14 VSS_D g14 {0.6n*lscale}
rg14 g14 paddle 0.11
lg15 VSS_D g15 {0.6n*lscale}
rg15 g15 paddle 0.11
lroute VSSO_D vsso_edge_l {lroute}
rroute vsso_edge_l vsso_edge 0.05
lg31 vsso_edge g31 {0.6n*lscale}
rg31 g31 paddle 0.11
lg33 vsso_edge g33 {0.6n*lscale}
rg33 g33 paddle 0.11
lg35 vsso_edge g35 {0.6n*lscale}
rg35 g35 paddle 0.11
lg37 vsso_edge g37 {0.6n*lscale}
rg37 g37 paddle 0.11

* coupling by pad distance, written by tools/package_coupling.py
k1_2 lg1 lg2 0.431
k1_3 lg1 lg3 0.288
k1_4 lg1 lg4 0.216
k1_5 lg1 lg5 0.173
k1_6 lg1 lg6 0.144
k1_7 lg1 lg7 0.122
k1_8 lg1 lg8 0.107
k1_14 lg1 lg14 0.059
k1_15 lg1 lg15 0.055
k2_3 lg2 lg3 0.431
k2_4 lg2 lg4 0.288
k2_5 lg2 lg5 0.216
k2_6 lg2 lg6 0.173
k2_7 lg2 lg7 0.144
k2_8 lg2 lg8 0.122
k2_14 lg2 lg14 0.064
k2_15 lg2 lg15 0.059
k3_4 lg3 lg4 0.431
k3_5 lg3 lg5 0.288
k3_6 lg3 lg6 0.216
k3_7 lg3 lg7 0.173
k3_8 lg3 lg8 0.144
k3_14 lg3 lg14 0.070
k3_15 lg3 lg15 0.064
k4_5 lg4 lg5 0.431
k4_6 lg4 lg6 0.288
k4_7 lg4 lg7 0.216
k4_8 lg4 lg8 0.173
k4_14 lg4 lg14 0.077
k4_15 lg4 lg15 0.070
k5_6 lg5 lg6 0.431
k5_7 lg5 lg7 0.288
k5_8 lg5 lg8 0.216
k5_14 lg5 lg14 0.085
k5_15 lg5 lg15 0.077
k6_7 lg6 lg7 0.431
k6_8 lg6 lg8 0.288
k6_14 lg6 lg14 0.094
k6_15 lg6 lg15 0.085
k7_8 lg7 lg8 0.431
k7_14 lg7 lg14 0.107
k7_15 lg7 lg15 0.094
k8_14 lg8 lg14 0.122
k8_15 lg8 lg15 0.107
k14_15 lg14 lg15 0.431
k31_33 lg31 lg33 0.288
k31_35 lg31 lg35 0.173
k31_37 lg31 lg37 0.122
k33_35 lg33 lg35 0.288
k33_37 lg33 lg37 0.173
k35_37 lg35 lg37 0.288

* paddle to the board ground through its via array
lvia paddle via {lpaddle*lscale}
rvia via 0 0.01
.ends jd_package
