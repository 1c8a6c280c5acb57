* jd_stab: RC feedback from the array drain to its gate bus
* Ports DRN G2 VSS. VSS was added to the planned DRN G2 for the body of
* the poly resistor, whose substrate capacitance the kit model carries.
.subckt jd_stab DRN G2 VSS

* 4.3 kohm
* The feedback takes more gain off the high range than off the low range,
* which offsets part of the gain that the VSS bond wire adds to the high range.
xr4 DRN mid VSS sky130_fd_pr__res_high_po w=1.41 l=17.34

* MIM blocks the drain bias, 0.2 pF
xc4 mid G2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends jd_stab
