* array block output noise at RFOUT at 2.0 GHz, each range, with noiseless
* source and load resistors, and the transfer from the source EMF
.param rng=1
.include back.inc
vth src vsso dc 0 ac 1
xsrc src g2 model_source_quiet
rload rfout 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
op
noise v(rfout) vth lin 1 2e9 2e9
wrdata back_noise_hi.txt onoise_spectrum
ac lin 1 2e9 2e9
wrdata back_ac_hi.txt v(rfout)
alterparam rng=0
reset
op
noise v(rfout) vth lin 1 2e9 2e9
wrdata back_noise_lo.txt onoise_spectrum
ac lin 1 2e9 2e9
wrdata back_ac_lo.txt v(rfout)
.endc
