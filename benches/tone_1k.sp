* tone_1k: whole filter, range A, 1 kHz at 0.8 Vpp, supply ramped from zero
.param range_b=0 amp=0.4 freq=1k tone_start=100u tone_ramp=500u
.include filter_fixture.inc

* THD converges only at reltol=1e-5: it moved 0.9 dB from the default to
* 1e-4, 0.9 dB more to 1e-5, then 0.03 dB to 1e-6 on the extracted core.
.options reltol=1e-5

vsup vdd 0 pwl(0 0 20u {vdd})
btone tone 0 v = vdd/2 + amp*ramp(time, tone_start, tone_ramp)*sin(2*pi*freq*(time - tone_start))

.tran 0.5u 4m
.save v(tone) v(vout) v(vdd) i(vsup) v(xdut.clk_fs) v(rst_n) v(range)

.control
set num_threads=1
* ngspice cuts trtol to 1 in a deck with XSPICE devices. We keep the
* default of 7 that the analog runs were judged with.
set xtrtol=7
set numdgt=12
run
wrdata vout.txt v(tone) v(vout)
wrdata clocks.txt v(xdut.clk_fs) v(rst_n) v(range) v(vdd)

* supply power over the fit window, bias current included
meas tran supply_a avg i(vsup) from=3m to=4m > /dev/null
meas tran supply_v avg v(vdd) from=3m to=4m > /dev/null
let power_uw = -1e6*supply_a*supply_v
echo "power_uw = $&power_uw"
.endc
.end
