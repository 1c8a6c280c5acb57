jewel_drive class-J load: impedance at DRN at f0 and 2 f0, array idle
.param pstart=-20 pa=1 na=1 ta=12n pb=1 nb=0 tb=12n pc=1 nc=0 tc=12n
.include stepped_drive.inc

* AC probe between the output stage's VSSO and DRN, idle
iprobe vsso xdut.xo.drn dc 0 ac 1

.control
set num_threads=1
set wr_singlescale

* load at f0 and 2 f0 across the band, with the array idle and RFIN terminated
ac lin 3 1.9e9 2.1e9
let z = v(xdut.xo.drn) - v(vsso)
let z_re = real(z[1])
let z_im = imag(z[1])
echo "z1_re_ohm = $&z_re"
echo "z1_im_ohm = $&z_im"
wrdata classj_f0.txt z
ac lin 3 3.8e9 4.2e9
let z = v(xdut.xo.drn) - v(vsso)
let z_re = real(z[1])
let z_im = imag(z[1])
echo "z2_re_ohm = $&z_re"
echo "z2_im_ohm = $&z_im"
wrdata classj_2f0.txt z

.endc
.end
