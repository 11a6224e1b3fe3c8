* Noise units: 1 kohm noisy against 1 kohm noiseless, so v(b) has 4kT·1k/4 = kT·1k V2/Hz
v1 a 0 dc 0 ac 1
r1 a b 1k noisy=0
r2 b 0 1k
.control
set num_threads=1
noise v(b) v1 lin 3 1k 3k
setplot previous
set wr_singlescale
set numdgt=12
wrdata noise.txt onoise_spectrum
.endc
.end
