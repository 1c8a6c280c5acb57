* pre-driver S-parameters, 50 ohm at G1 and G2
.include predrv.inc
v1 g1src vss dc 0 ac 1 portnum 1 z0 50
cblk1 g1src g1 1
v2 g2 vsso dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
op
sp lin 111 0.5e9 6e9
wrdata predrv_sp.txt s_1_1 s_2_1 s_1_2 s_2_2

* 10 MHz, where the output impedance is the DC block's
sp lin 1 10e6 10e6
wrdata predrv_sp_lf.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
