* tone_b_5k: whole filter, range B, 5 kHz stopband tone with a 1 kHz reference tone
.param range_b=1 amp=0.3 freq=5k amp_ref=0.1 freq_ref=1k tone_start=100u tone_ramp=1m
.include filter_fixture.inc

vsup vdd 0 pwl(0 0 20u {vdd})
btone tone 0 v = vdd/2 + ramp(time, tone_start, tone_ramp)*(amp*sin(2*pi*freq*(time - tone_start)) + amp_ref*sin(2*pi*freq_ref*(time - tone_start)))

.tran 0.5u 7m
.save v(tone) v(vout) v(xdut.clk_fs) v(rst_n) v(range) v(vdd)

.control
set num_threads=1
* ngspice cuts trtol to 1 in a deck with XSPICE devices. We keep the
* default of 7 that the analog runs were judged with.
set xtrtol=7
set numdgt=12
run
wrdata vout.txt v(tone) v(vout)
wrdata clocks.txt v(xdut.clk_fs) v(rst_n) v(range) v(vdd)
.endc
.end
