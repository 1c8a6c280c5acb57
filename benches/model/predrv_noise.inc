* pre-driver output noise at G2 at 2.0 GHz
* The source resistor is the input match's Thevenin resistance and is noisy,
* which gives the match's own thermal noise. The load is noiseless.
.include predrv.inc
vth src vss dc 0 ac 1
xsrc src g1 model_source
xload g2 vsso model_load_quiet
rdc g2 vsso 10meg noisy=0

.control
set num_threads=1
set wr_singlescale
op
noise v(g2,vsso) vth lin 1 2e9 2e9
wrdata predrv_noise.txt onoise_spectrum
.endc
