* switch pair settling into 3 pF
* Each settle cell precharges 3 pF to level - 0.1 V through one tgate, opens
* it, then closes two tgates in series from a source at level. The settling
* time constant is taken between the e^-1 and e^-2 points of the error, so the
* exact turn-on instant does not matter.

.param step=0.1

* +3 sigma threshold of the tgate devices from the kit's Pelgrom factors
* (nfet 5.456 mV um, pfet 10.89 mV um) at the sizes in cells/tgate.spice.
* It is applied as a smaller gate swing, which leaves the same overdrive.
.param sigma_n={5.456e-3/sqrt(2*0.15)}
.param sigma_p={10.89e-3/sqrt(3*0.35)}

* clock buffer
.subckt buffer in out outb vhigh vlow vdd vss
* out swings up to vhigh and outb down to vlow for the threshold shift
xp1 outb in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 outb in vlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 out mid vhigh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends buffer

.subckt settle top vdd vss level=0.81 shift=0
vlevel src vss {level}
vstart pre vss {level-step}
rsrc src src_r 50
rpre pre pre_r 50

* clocks: precharge opens at 200 ns, the pair closes at 300 ns
vhigh high vss {vdd-shift*3*sigma_n}
vlow low vss {shift*3*sigma_p}
vpc pc_in vss pulse({vdd} 0 200n 2n 2n 10u 20u)
vsc sc_in vss pulse(0 {vdd} 300n 2n 2n 10u 20u)
rpc pc_in pc_r 50
rsc sc_in sc_r 50
xbpc pc_r pc pcb vdd vss vdd vss buffer
xbsc sc_r sc scb high low vdd vss buffer

xpre pre_r top pc pcb vdd vss tgate
xs1 src_r mid sc scb vdd vss tgate
xs2 mid top sc scb vdd vss tgate

* 3 pF, six unit capacitors
xc1 top vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc2 top vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc3 top vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc4 top vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc5 top vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc6 top vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends settle

vdd vdd 0 {vdd}

* nominal devices, then +3 sigma thresholds
* The shift stands in for mismatch at the corners. In a mismatch sample
* (MC_MM_SWITCH = 1) the kit draws every device's threshold itself, so the
* shift is off there and the last three cells are nominal ones with draws of
* their own.
.param threshold_shift={1-MC_MM_SWITCH}
xl1 t1 vdd 0 settle level=0.41 shift=0
xl2 t2 vdd 0 settle level=0.81 shift=0
xl3 t3 vdd 0 settle level=1.21 shift=0
xl4 t4 vdd 0 settle level=0.41 shift={threshold_shift}
xl5 t5 vdd 0 settle level=0.81 shift={threshold_shift}
xl6 t6 vdd 0 settle level=1.21 shift={threshold_shift}

.tran 0.5n 2u

.control
set num_threads=1
save t1 t2 t3 t4 t5 t6
run
compose levels values 0.41 0.81 1.21 0.41 0.81 1.21
let tau = vector(6)
let i = 0
while i < 6
  let j = i + 1
  let first = levels[i] - 0.1 * exp(-1)
  let second = levels[i] - 0.1 * exp(-2)
  meas tran t_e1 when v(t$&j)=$&first rise=1 > /dev/null
  meas tran t_e2 when v(t$&j)=$&second rise=1 > /dev/null
  let tau[i] = (t_e2 - t_e1) * 1e9
  let i = i + 1
end
* order: 0.41, 0.81, 1.21 V nominal, then the same with +3 sigma (or drawn)
let i = 0
while i < 6
  let value = tau[i]
  echo "tau_ns = $&value"
  let i = i + 1
end
let worst = vecmax(tau)
echo "tau_worst_ns = $&worst"
.endc
.end
