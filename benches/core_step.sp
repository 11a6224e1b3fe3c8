* core_step: analog core alone, settled DC gain with the input 0.2 V above vref
.include core_clock.inc

vsup vdd 0 pwl(0 0 20u {vdd})

* reference from vdd/2 through 100 ohm with 10 nF
vrefsrc refsrc 0 {vdd/2}
rref refsrc vref 100
cref vref 0 10n

* bias current, sunk by the bias diode
ibias vdd ibias 10u

* clk_fs through 50 ohm
rclk clksrc clk_fs 50

* input through 1 kohm, 5 pF load
vinsrc insrc 0 {vdd/2 + 0.2}
rsource insrc vin 1k
cload vout 0 5p

xdut vdd 0 vin vout vref ibias clk_fs belowband_core

.tran 0.5u 2m
.save v(insrc) v(vout) v(vref)

.control
set num_threads=1
run

* The high-Q pair rings down with a time constant of about 0.27 ms, so the
* last 0.2 ms is settled to well under 0.01 dB.
meas tran out_avg avg v(vout) from=1.8m to=2m
meas tran ref_avg avg v(vref) from=1.8m to=2m
meas tran in_avg avg v(insrc) from=1.8m to=2m
let gain_db = 20*log10((out_avg - ref_avg)/(in_avg - ref_avg))
echo "gain_db = $&gain_db"
.endc
.end
