* OTA DC bench: gain, headroom, swing and supply current
.include ../cells/ota.spice

* supplies and bias
vbench vb 0 {vdd}
vsup vdda 0 {vdd}
ibench vb ibias 10u
xbias ibias 0 bias
vref vref0 0 {vdd/2}
rref vref0 vref 100

* one follower each at vref - 0.15 V, vref and vref + 0.15 V
vlo cmlo 0 {vdd/2-0.15}
vmid cmmid 0 {vdd/2}
vhi cmhi 0 {vdd/2+0.15}
rslo cmlo inplo 1k
rsmid cmmid inpmid 1k
rshi cmhi inphi 1k

* Each follower closes through a kit resistor, with a Middlebrook voltage
* injection between the output and that resistor. The resistor feeds only a
* gate, so the injection sees no loading at low frequency.
xlo inplo innlo outlo ibias vb 0 ota
vilo fblo outlo dc 0 ac 1
xrlo fblo innlo 0 sky130_fd_pr__res_high_po w=1.41 l=20
xclo outlo 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

xmid inpmid innmid outmid ibias vdda 0 ota
vimid fbmid outmid dc 0 ac 1
xrmid fbmid innmid 0 sky130_fd_pr__res_high_po w=1.41 l=20
xcmid outmid 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

xhi inphi innhi outhi ibias vb 0 ota
vihi fbhi outhi dc 0 ac 1
xrhi fbhi innhi 0 sky130_fd_pr__res_high_po w=1.41 l=20
xchi outhi 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
save all
save @m.xlo.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xlo.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xlo.xcore.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xhi.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xhi.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xhi.xcore.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmid.xcore.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xmid.xcore.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
op

* headroom, worst of the low and high common mode
let tail_lo = v(xlo.xcore.tail) - @m.xlo.xcore.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_hi = v(xhi.xcore.tail) - @m.xhi.xcore.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_margin_mv = 1000*min(tail_lo, tail_hi)
let p1_lo = v(xlo.nd) - v(xlo.xcore.tail) - @m.xlo.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p2_lo = v(xlo.n1) - v(xlo.xcore.tail) - @m.xlo.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p1_hi = v(xhi.nd) - v(xhi.xcore.tail) - @m.xhi.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p2_hi = v(xhi.n1) - v(xhi.xcore.tail) - @m.xhi.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_margin_mv = 1000*min(min(p1_lo, p2_lo), min(p1_hi, p2_hi))

* Second stage: the sink leaves saturation below its vdsat, the driver above vdd minus its vdsat.
let swing_low_v = @m.xmid.xcore.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let swing_high_v = v(vdda) - abs(@m.xmid.xcore.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let offset_mv = 1000*(v(outmid) - v(inpmid))
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_margin_mv = $&pair_margin_mv"
echo "swing_low_v = $&swing_low_v"
echo "swing_high_v = $&swing_high_v"
echo "offset_mv = $&offset_mv"

* open-loop gain at 1 Hz, worst of the three followers
ac lin 1 1 1
let alo = db(v(outlo)/v(fblo))
let amid = db(v(outmid)/v(fbmid))
let ahi = db(v(outhi)/v(fbhi))
let dc_gain_db = min(min(real(alo), real(amid)), real(ahi))
echo "dc_gain_db = $&dc_gain_db"

* supply current of the middle OTA
tran 10n 10u
meas tran isup avg i(vsup) from=5u to=10u
let supply_ua = -1e6*isup
echo "supply_ua = $&supply_ua"
.endc
.end
