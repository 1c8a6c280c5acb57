* array block S-parameters, 50 ohm at G2 and RFOUT, both ranges
.param rng=1
.include back.inc
v1 g2src vsso dc 0 ac 1 portnum 1 z0 50
cblk1 g2src g2 1
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
op
sp lin 111 0.5e9 6e9
wrdata back_sp_hi.txt s_1_1 s_2_1 s_1_2 s_2_2
alterparam rng=0
reset
op
sp lin 111 0.5e9 6e9
wrdata back_sp_lo.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
