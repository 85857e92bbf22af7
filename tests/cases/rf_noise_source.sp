* ---------------------------------------------------------------------------
* rf_noise_source.sp  noisy 100 ohm at 290 K, noiseless sensing
* ---------------------------------------------------------------------------
Vs in 0 dc 0 ac 1
* 27 C circuit, 290 K resistor
Rsource in sense 100 dtemp=-10.15
Esense out 0 sense 0 1
Rload out 0 1k noisy=0
.control
set num_threads=1
noise v(out) vs lin 3 2.40e9 2.48e9
setplot previous
wrdata rf_noise_source.dat inoise_spectrum
.endc
.end
