* tone_1k: whole filter, range A, 1 kHz at 0.8 Vpp, supply ramped from zero
.param range_b=0 amp=0.4 freq=1k tone_start=100u tone_ramp=500u
.include filter_fixture.inc

vsup vdd 0 pwl(0 0 20u {vdd})
btone tone 0 v = vdd/2 + amp*ramp(time, tone_start, tone_ramp)*sin(2*pi*freq*(time - tone_start))

.tran 50n 3m
.save v(tone) v(vout) i(vsup)
.meas tran supply_a avg i(vsup) from=2m to=3m
.meas tran power_uw param='-supply_a*vdd*1e6'

.control
set num_threads=1
set numdgt=12
run
wrdata vout.txt v(tone) v(vout)
.endc
.end
