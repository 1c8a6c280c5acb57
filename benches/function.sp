jewel_drive function from power-up, 2.0 GHz at -20 dBm, RANGE high, low, high
.include ../circuit/jewel_drive.sp

* timing
* The bias start-up can take about 1 us after the ramp, so the first
* range edge waits until 2 us.
.param tramp=100n trf=150n tfall=2u trise=2.4u

* supply and return through the package
vsup sup 0 pwl(0 0 {tramp} {vdd})
xlvdd sup vdd ind_q10 l=1n
xlvss vss 0 ind_q10 l=0.15n
xlvsso vsso 0 ind_q10 l=0.15n

* driver
xdut rfin rfout range vdd vss vsso jewel_drive

* 2.0 GHz, 63.2 mV EMF from 50 ohm is -20 dBm available
vrf rfsrc 0 dc 0 sin(0 63.2m 2g {trf})
rrf rfsrc rfin 50
rload rfout 0 50

* RANGE through 50 ohm, rises with the supply, then low and high again with 1 ns edges
vrange rangesrc 0 pwl(0 0 {tramp} {vdd} {tfall} {vdd} {tfall+1n} 0 {trise} 0 {trise+1n} {vdd})
rrange rangesrc range 50

.control
set num_threads=1
set wr_singlescale
save v(rfout) v(range)
tran 10p 2.8u 0 10p
wrdata function.txt v(rfout) v(range)
.endc
.end
