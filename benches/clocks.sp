* prescaler and clock generator, range and reset changes
.include build/prescaler.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}

* master clock, 100 kHz, and controls, each through 50 ohm with 5 ns edges
vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclk clk_src clk 50
* range 0 -> 1 -> 0 and a reset pulse, each in the middle of a phase
vrange range_src 0 pwl(0 0 90u 0 90.005u {vdd} 252u {vdd} 252.005u 0)
rrange range_src range 50
vrst rst_src 0 pwl(0 0 23u 0 23.005u {vdd} 372u {vdd} 372.005u 0 398u 0 398.005u {vdd})
rrst rst_src rst_n 50

xpre clk rst_n range clk_fs vdd 0 prescaler
xgen clk_fs p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clockgen

* load on every phase pair: 16 tgates and 100 fF of wire on each line
.subckt load16 clk clkb ref vdd vss
x1 ref ref clk clkb vdd vss tgate
x2 ref ref clk clkb vdd vss tgate
x3 ref ref clk clkb vdd vss tgate
x4 ref ref clk clkb vdd vss tgate
x5 ref ref clk clkb vdd vss tgate
x6 ref ref clk clkb vdd vss tgate
x7 ref ref clk clkb vdd vss tgate
x8 ref ref clk clkb vdd vss tgate
x9 ref ref clk clkb vdd vss tgate
x10 ref ref clk clkb vdd vss tgate
x11 ref ref clk clkb vdd vss tgate
x12 ref ref clk clkb vdd vss tgate
x13 ref ref clk clkb vdd vss tgate
x14 ref ref clk clkb vdd vss tgate
x15 ref ref clk clkb vdd vss tgate
x16 ref ref clk clkb vdd vss tgate
cwire clk vss 100f
cwireb clkb vss 100f
.ends load16

xl1 p1 p1b ref vdd 0 load16
xl1e p1e p1eb ref vdd 0 load16
xl2 p2 p2b ref vdd 0 load16
xl2e p2e p2eb ref vdd 0 load16

.tran 50n 520u

.control
set num_threads=1
save clk_fs p1 p1b p2 p2b p1e p1eb p2e p2eb vdd
run
let half = v(vdd)[0] / 2
let release = 23u
let last = 470u

* walk the clk_fs edges after the first release
let min_high = 1
let min_gap = 1
let min_lead = 1
let rise1 = -1
let rise2 = -1
let td = release
while td < last
  meas tran edge when v(clk_fs)=$&half cross=1 td=$&td > /dev/null
  let probe = edge + 1u
  meas tran level find v(clk_fs) at=$&probe > /dev/null
  if level > half
    * phase 2 ends, phase 1 begins
    meas tran off_a when v(p2)=$&half fall=1 td=$&edge > /dev/null
    meas tran off_b when v(p2b)=$&half rise=1 td=$&edge > /dev/null
    meas tran off_c when v(p2e)=$&half fall=1 td=$&edge > /dev/null
    meas tran off_d when v(p2eb)=$&half rise=1 td=$&edge > /dev/null
    meas tran on_a when v(p1)=$&half rise=1 td=$&edge > /dev/null
    meas tran on_b when v(p1b)=$&half fall=1 td=$&edge > /dev/null
    meas tran on_c when v(p1e)=$&half rise=1 td=$&edge > /dev/null
    meas tran on_d when v(p1eb)=$&half fall=1 td=$&edge > /dev/null
    if rise2 > 0
      let high = off_a - rise2
      if high < min_high
        let min_high = high
      end
    end
    let rise1 = on_a
  else
    * phase 1 ends, phase 2 begins
    meas tran off_a when v(p1)=$&half fall=1 td=$&edge > /dev/null
    meas tran off_b when v(p1b)=$&half rise=1 td=$&edge > /dev/null
    meas tran off_c when v(p1e)=$&half fall=1 td=$&edge > /dev/null
    meas tran off_d when v(p1eb)=$&half rise=1 td=$&edge > /dev/null
    meas tran on_a when v(p2)=$&half rise=1 td=$&edge > /dev/null
    meas tran on_b when v(p2b)=$&half fall=1 td=$&edge > /dev/null
    meas tran on_c when v(p2e)=$&half rise=1 td=$&edge > /dev/null
    meas tran on_d when v(p2eb)=$&half fall=1 td=$&edge > /dev/null
    if rise1 > 0
      let high = off_a - rise1
      if high < min_high
        let min_high = high
      end
    end
    let rise2 = on_a
  end
  let off_last = vecmax(off_a)
  if off_b > off_last
    let off_last = off_b
  end
  if off_c > off_last
    let off_last = off_c
  end
  if off_d > off_last
    let off_last = off_d
  end
  let on_first = on_a
  if on_b < on_first
    let on_first = on_b
  end
  if on_c < on_first
    let on_first = on_c
  end
  if on_d < on_first
    let on_first = on_d
  end
  let gap = on_first - off_last
  if gap < min_gap
    let min_gap = gap
  end
  let lead = off_a - off_c
  if lead < min_lead
    let min_lead = lead
  end
  let lead = off_b - off_d
  if lead < min_lead
    let min_lead = lead
  end
  let td = edge + 1u
end

* sample rate in each range
meas tran ra1 when v(clk_fs)=$&half rise=2 td=40u > /dev/null
meas tran ra2 when v(clk_fs)=$&half rise=3 td=40u > /dev/null
meas tran rb1 when v(clk_fs)=$&half rise=2 td=140u > /dev/null
meas tran rb2 when v(clk_fs)=$&half rise=3 td=140u > /dev/null
let fs_a = 1e-3 / (ra2 - ra1)
let fs_b = 1e-3 / (rb2 - rb1)

let min_phase_us = min_high * 1e6
let nonoverlap_ns = min_gap * 1e9
let early_lead_ns = min_lead * 1e9
echo "min_phase_us = $&min_phase_us"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "fs_a_khz = $&fs_a"
echo "fs_b_khz = $&fs_b"
.endc
.end
