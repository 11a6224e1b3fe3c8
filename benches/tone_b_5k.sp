* tone_b_5k: whole filter, range B, 5 kHz stopband tone with a 1 kHz reference tone
.param range_b=1 amp=0.3 freq=5k amp_ref=0.1 freq_ref=1k tone_start=100u tone_ramp=1m
.include filter_fixture.inc

vsup vdd 0 {vdd}
btone tone 0 v = vdd/2 + ramp(time, tone_start, tone_ramp)*(amp*sin(2*pi*freq*(time - tone_start)) + amp_ref*sin(2*pi*freq_ref*(time - tone_start)))

.tran 0.5u 4m
.save v(tone) v(vout)

.control
set num_threads=1
set numdgt=12
run
wrdata vout.txt v(tone) v(vout)
.endc
.end
