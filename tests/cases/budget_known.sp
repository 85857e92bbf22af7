* budget known answer: a noisy 100 ohm at 290 K
* ---------------------------------------------------------------------------
* budget_known.sp  noisy 100 ohm at 290 K into a noiseless sense
* ---------------------------------------------------------------------------
.temp 16.85
Vka ka 0 DC 0 AC 1
Rka ka kb 100
Eka kc 0 kb 0 1
Rkl kc 0 1k noisy=0

.control
set num_threads=1
set filetype=ascii
noise v(kc) Vka lin 1 2.44e9 2.44e9 1
write noise.raw
.endc
.end
