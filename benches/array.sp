jd_array alone, gain step between the ranges into the output network
.include ../circuit/jd_bias.sp
.include ../circuit/jd_outmatch.sp
.include ../circuit/ind_q10.sp
.include jd_package.inc

* One fixture a range, each with its own bias, package, decoupling and load,
* so that one AC run gives both ranges.
.subckt fixture rfout rng=1

* supply, RFOUT and the array's ground (VSSO) through the package
vsup sup 0 {vdd}
xpkg rfin rfout nc_range sup rfin_d rfout_d nc_range_d vdd vssp vss jd_package
rtin rfin 0 50
rtrange nc_range 0 50

* decoupling, 100 pF
xdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79
xdec8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=79 l=79

* G2 from 50 ohm through the pre-driver's 12 pF DC block
* The source returns to the chip's VSS, as the pre-driver's tank does. From
* board ground the VSS bond wire's bounce would add to every cell's Vgs in
* the high range only.
vdrive drive vss dc 0 ac 1
rdrive drive gsrc 50
xblock gsrc g2 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3

xbias vbn vbp vdd vss jd_bias
xdut g2 drn vbn range vcas_sw vdd vss jd_array
xcsw1 vcas_sw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw2 vcas_sw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw3 vcas_sw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw4 vcas_sw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw5 vcas_sw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw6 vcas_sw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw7 vcas_sw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw8 vcas_sw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcsw9 vcas_sw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xout drn rfout_d vdd vss jd_outmatch
rload rfout 0 50

vrange rangesrc 0 {vdd*rng}
rrange rangesrc range 50
.ends fixture

xhigh hrfout fixture rng=1
xlow lrfout fixture rng=0

.control
set num_threads=1
op
ac lin 5 1.9e9 2.1e9

* both drives are 1 V, so the step is the ratio of the outputs
let step = db(v(hrfout)) - db(v(lrfout))
let point = 0
while point < length(step)
  let value = step[point]
  echo "step_db = $&value"
  let point = point + 1
end
.endc
.end
