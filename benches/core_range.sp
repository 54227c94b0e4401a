BIOPS core range: phase-shift stage with output buffer at the two string ends
.include ../blocks/biops_core.spice

* drive as the quadrant selector delivers it: DC at vcc - 0.2 V, amplitude per side
.param flo_ghz=28 flo={flo_ghz*1e9} lift=0.25 swing=0.25

Vcc vcc 0 {vdd}
Ibias 0 vbn 100u
xbias vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u
Vdrive_p drive_p 0 sin({vdd-0.2} {swing} {flo} 0 0 0)
Vdrive_n drive_n 0 sin({vdd-0.2} {swing} {flo} 0 0 180)
Rdrive_p drive_p in_p 135
Rdrive_n drive_n in_n 135

* string end through the tree's on-resistance
Vtune tune_src 0 {vdd+lift}
Rtune tune_src vtune 1.5k

xcore vcc 0 vbn in_p in_n vtune tank_p tank_n out_p out_n biops_core
xtank_p vcc tank_p coil
xtank_n vcc tank_n coil
xload_p vcc out_p coil
xload_n vcc out_n coil
Cload_p out_p 0 70f
Cload_n out_n 0 70f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save in_p in_n out_p out_n
alterparam lift=0.25
reset
tran 0.5p 1n 0.4n 0.5p
let ref = v(in_p)-v(in_n)
let out = v(out_p)-v(out_n)
wrdata core_low.txt ref out
alterparam lift=1.0
reset
tran 0.5p 1n 0.4n 0.5p
let ref = v(in_p)-v(in_n)
let out = v(out_p)-v(out_n)
wrdata core_high.txt ref out
.endc
.end
