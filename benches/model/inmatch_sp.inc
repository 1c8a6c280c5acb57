* jd_inmatch alone, RFIN to G1
.include ../../circuit/jewel_drive.sp
* RFIN and VSS through the package
.include package.inc
rtout rfout 0 50
xin rfin_d g1 vss jd_inmatch
cw_rfin rfin_d vss 20f
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 g1 vss dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
op
sp lin 111 0.5e9 6e9
wrdata inmatch_sp.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 1 10e6 10e6
wrdata inmatch_sp_lf.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
