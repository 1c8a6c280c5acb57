jewel_drive class-J load: impedance at DRN at f0 and 2 f0, V2/V1 near compression
.param pstart=-20 pstep=2 nstep=13 tstep=8n
.include stepped_drive.inc

* AC probe between the output stage's VSSO and DRN, idle
iprobe vsso xdut.xo.drn dc 0 ac 1

.control
set num_threads=1
set wr_singlescale

* load at f0 and 2 f0, with the array idle and RFIN terminated
ac lin 1 2e9 2e9
let z = v(xdut.xo.drn) - v(vsso)
let z_re = real(z)
let z_im = imag(z)
echo "z1_re_ohm = $&z_re"
echo "z1_im_ohm = $&z_im"
ac lin 1 4e9 4e9
let z = v(xdut.xo.drn) - v(vsso)
let z_re = real(z)
let z_im = imag(z)
echo "z2_re_ohm = $&z_re"
echo "z2_im_ohm = $&z_im"

* coarse drive sweep for the drain waveform near compression
save v(src) v(rfout) v(xdut.xo.drn) v(vsso)
tran 5p 104n 0 10p
wrdata classj.txt v(src) v(rfout) v(xdut.xo.drn) v(vsso)
.endc
.end
