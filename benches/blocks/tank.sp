BIOPS tank: phase shifter with output buffer against vtune, driven at the selector's level
.include ../../blocks/biops_core.spice

* drive as the quadrant selector delivers it: DC at vcc - 0.2 V, amplitude per side
.param flo_ghz=28 flo={flo_ghz*1e9} lift=0.25 swing=0.25

Vcc vcc 0 {vdd}
Vtune vtune 0 {vdd+lift}
Ibias 0 vbn 100u
xbias vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u
Vdrive_p drive_p 0 sin({vdd-0.2} {swing} {flo} 0 0 0)
Vdrive_n drive_n 0 sin({vdd-0.2} {swing} {flo} 0 0 180)
Rdrive_p drive_p in_p 135
Rdrive_n drive_n in_n 135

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
save in_p in_n tank_p tank_n out_p out_n
foreach v 0 0.1 0.2 0.25 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  foreach f 20 22 24 26 28 30 32 35 38
    alterparam lift=$v
    alterparam flo_ghz=$f
    reset
    tran 0.75p 0.9n 0.3n 0.75p
    let ref = v(in_p)-v(in_n)
    let tank = v(tank_p)-v(tank_n)
    let out = v(out_p)-v(out_n)
    wrdata tank_v{$v}_f{$f}.txt ref tank out
  end
end
.endc
.end
