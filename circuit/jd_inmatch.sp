* jd_inmatch: pad, band-pass match and high-band trap between RFIN and G1
.subckt jd_inmatch RFIN G1 VSS

* series pad, 15 ohm
* The pad raises the source resistance that the feedback loop sees at G1
* while RFIN stays matched, so the loop gain can exceed 0 dB with a good S11.
xrs1 RFIN pad VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xrs2 RFIN pad VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xrs3 RFIN pad VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xrs4 RFIN pad VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xrs5 RFIN pad VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xrs6 RFIN pad VSS sky130_fd_pr__res_high_po w=5.73 l=0.56
xrs7 RFIN pad VSS sky130_fd_pr__res_high_po w=5.73 l=0.56

* series L and C, then a shunt L returned through the MIMs
* The series branch is capacitive in the band, so the match leads in phase.
* The RFIN lead and bond (1.0 nH) make up the rest of its 1.2 nH.
xla pad a ind_q10 l=0.2n
xca a G1 sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
xl G1 m ind_q10 l=7.85n
xcm1 m VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm2 m VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm3 m VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm4 m VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm5 m VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* lossy trap, 34 ohm in series with an LC near 8 GHz
* It adds loss at G1 from 5 to 7 GHz, where both ports are nearly lossless
* and the VSS bond wire alone took K under 1.
xrt1 G1 tr VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrt2 G1 tr VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xrt3 G1 tr VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
xlt tr t ind_q10 l=3.27n
xct t VSS sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
.ends jd_inmatch
