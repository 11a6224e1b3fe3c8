* prescaler and clock generator, range and reset changes
* The prescaler is the synthesised netlist in Icarus, as in the whole-filter
* runs. Its transistor netlist dropped edges in mismatch samples, from the
* same integration fault as the whole-filter runs.
.include prescaler_cosim.inc

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}

* master clock and controls, 50 ohm and 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 5u 1n 1n 4.999u 10u)
rclk clk_src clk 50

* Master clock edges rise at 5 us + n*10 us. Every control change lands
* between them, inside a clk_fs phase:
*   range 0 -> 1 at 92 us, clk_fs high (range A)
*   range 1 -> 0 at 332 us, clk_fs low (range B)
*   reset 212 to 238 us, clk_fs high (range B)
*   reset 449 to 478 us, clk_fs high (range A)
*   reset pulse 527 to 529 us, clk_fs high (range A)
*   reset pulse 568 to 569 us, clk_fs low (range A)
vrange range_src 0 pwl(0 0 92u 0 92.001u {vdd} 332u {vdd} 332.001u 0)
rrange range_src range 50
vrst rst_src 0 pwl(0 0 23u 0 23.001u {vdd}
+ 212u {vdd} 212.001u 0 238u 0 238.001u {vdd}
+ 449u {vdd} 449.001u 0 478u 0 478.001u {vdd}
+ 527u {vdd} 527.001u 0 529u 0 529.001u {vdd}
+ 568u {vdd} 568.001u 0 569u 0 569.001u {vdd})
rrst rst_src rst_n 50

xpre clk rst_n range clk_fs vdd 0 prescaler
xgen clk_fs p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clockgen
cwfs clk_fs 0 20f

* phase line load
* The filter puts 6 to 15 tgates on a line. We load every line with 24 and
* with the heaviest line of the core's extraction (p1b, 309 fF of wiring,
* the clock generator's and the sections' own included), true and
* complement alike.
.param cline=310f
.subckt phase_load clk clkb ref vdd vss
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
x17 ref ref clk clkb vdd vss tgate
x18 ref ref clk clkb vdd vss tgate
x19 ref ref clk clkb vdd vss tgate
x20 ref ref clk clkb vdd vss tgate
x21 ref ref clk clkb vdd vss tgate
x22 ref ref clk clkb vdd vss tgate
x23 ref ref clk clkb vdd vss tgate
x24 ref ref clk clkb vdd vss tgate
cwire clk vss {cline}
cwireb clkb vss {cline}
.ends phase_load

xl1 p1 p1b ref vdd 0 phase_load
xl1e p1e p1eb ref vdd 0 phase_load
xl2 p2 p2b ref vdd 0 phase_load
xl2e p2e p2eb ref vdd 0 phase_load

* Tighter truncation error so that every phase edge gets a few steps. At the
* default of 7, one step of 2 to 3 ns crosses an edge and the interpolated
* crossings read the nonoverlap up to 3 ns short, which is more than mismatch
* moves it.
.options trtol=1
.tran 50n 620u

.control
set num_threads=1
save clk_fs p1 p1b p2 p2b p1e p1eb p2e p2eb vdd
run
let half = v(vdd)[0] / 2
let release = 23u
let last = 610u

* walk every clk_fs edge after the first release
* The step past an edge is short, so a glitch on clk_fs shows up as two edges.
* A failed search leaves edge where it was and ends the walk.
let min_high = 1
let min_gap = 1
let min_lead = 1
let max_dead = 0
let rise1 = -1
let rise2 = -1
let td = release
while td < last
  meas tran edge when v(clk_fs)=$&half cross=1 td=$&td > /dev/null
  if edge < td
    break
  end
  let probe = edge + 20n
  meas tran level find v(clk_fs) at=$&probe > /dev/null
  if level > half
    set closing = ( p2 p2b p2e p2eb )
    set opening = ( p1 p1b p1e p1eb )
  else
    set closing = ( p1 p1b p1e p1eb )
    set opening = ( p2 p2b p2e p2eb )
  end

  * closing phase, then opening phase
  meas tran off_a when v($closing[1])=$&half fall=1 td=$&edge > /dev/null
  meas tran off_b when v($closing[2])=$&half rise=1 td=$&edge > /dev/null
  meas tran off_c when v($closing[3])=$&half fall=1 td=$&edge > /dev/null
  meas tran off_d when v($closing[4])=$&half rise=1 td=$&edge > /dev/null
  meas tran on_a when v($opening[1])=$&half rise=1 td=$&edge > /dev/null
  meas tran on_b when v($opening[2])=$&half fall=1 td=$&edge > /dev/null
  meas tran on_c when v($opening[3])=$&half rise=1 td=$&edge > /dev/null
  meas tran on_d when v($opening[4])=$&half fall=1 td=$&edge > /dev/null

  * length of the phase that closes
  if level > half
    if rise2 > 0
      let high = off_a - rise2
      if high < min_high
        let min_high = high
      end
    end
    let rise1 = on_a
  else
    if rise1 > 0
      let high = off_a - rise1
      if high < min_high
        let min_high = high
      end
    end
    let rise2 = on_a
  end

  * dead time, nonoverlap and early lead
  let off_late = off_a
  if off_b > off_late
    let off_late = off_b
  end
  let dead = off_late - edge
  if dead > max_dead
    let max_dead = dead
  end
  let off_last = off_late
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

  let td = probe
end

* sample rate in each range
meas tran ra1 when v(clk_fs)=$&half rise=2 td=40u > /dev/null
meas tran ra2 when v(clk_fs)=$&half rise=3 td=40u > /dev/null
meas tran rb1 when v(clk_fs)=$&half rise=2 td=120u > /dev/null
meas tran rb2 when v(clk_fs)=$&half rise=3 td=120u > /dev/null
let fs_a = 1e-3 / (ra2 - ra1)
let fs_b = 1e-3 / (rb2 - rb1)

let min_phase_us = min_high * 1e6
let nonoverlap_ns = min_gap * 1e9
let early_lead_ns = min_lead * 1e9
let dead_us = max_dead * 1e6
echo "min_phase_us = $&min_phase_us"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "dead_us = $&dead_us"
echo "fs_a_khz = $&fs_a"
echo "fs_b_khz = $&fs_b"
.endc
.end
