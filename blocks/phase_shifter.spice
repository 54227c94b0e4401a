* Phase-shift stage: npn pair under sg13_lv cascodes, tank retuned by vtune
.subckt phase_shifter vcc gnd vbn in_p in_n vtune tank_p tank_n

* switching pair
* Nx=2: 1.75 mA per side, under the 3 mA per Nx of the model's fitted range, small Ccs on the cascode source
XQ1 col_p in_p emit gnd npn13G2 Nx=2
XQ2 col_n in_n emit gnd npn13G2 Nx=2

* cascodes, drains on the tank
* 120u/0.13u: tank from about 100 to 245 fF per side over the string span (tank bench, tt), nothing added
XMC1 tank_n vtune col_p gnd sg13_lv_nmos w=120u l=0.13u ng=24
XMC2 tank_p vtune col_n gnd sg13_lv_nmos w=120u l=0.13u ng=24

* tail
* 350u/0.5u: 3.5 mA, the cascode gm must push its source pole (gm over the source capacitance) past the LO
XMT emit vbn gnd gnd sg13_lv_nmos w=350u l=0.5u ng=35

* estimated wire loads
cwire_tank_p tank_p gnd 6f
cwire_tank_n tank_n gnd 6f
cwire_col_p col_p gnd 3f
cwire_col_n col_n gnd 3f
.ends phase_shifter
