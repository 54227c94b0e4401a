* Phase-shift stage: npn pair under sg13_lv cascodes, tank retuned by vtune
.subckt phase_shifter vcc gnd vbn in_p in_n vtune tank_p tank_n

* base coupling from the selector
* The selector is DC-coupled from the limiters, so its offset times its load gain
* would park the pair on one side under mismatch. 400 fF: 250 fF cost 4 degrees of
* range at ss_cold, because the pair needs the whole selector swing.
XCC1 in_p base_p cap_cmim w=16.33u l=16.33u
XCC2 in_n base_n cap_cmim w=16.33u l=16.33u
* 2 kohm each: light against the 135 ohm selector load. The base DC does not move with
* code or quadrant, so the 0.8 ns time constant sets no settling.
XRB1 base_p bias gnd rppd w=0.5u l=3.62u
XRB2 base_n bias gnd rppd w=0.5u l=3.62u

* base bias
* 2.5 kohm at 0.1 mA: vcc - 0.25 V. At code 0 the cascode source sits near vcc - 0.55 V,
* and vcc - 0.2 V put the pair's base-collector junction 0.42 V forward at ss_cold.
XRrep vcc bias gnd rppd w=0.5u l=4.57u
* 2 kohm more keeps the replica NMOS drain under 1.32 V at 1.575 V vcc
XRdrop bias rep_d gnd rppd w=0.5u l=3.62u
XMrep rep_d vbn gnd gnd sg13_lv_nmos w=10u l=0.5u

* switching pair
* Nx=2: 1.75 mA per side, under the 3 mA per Nx of the model's fitted range, small Ccs on the cascode source
XQ1 col_p base_p emit gnd npn13G2 Nx=2
XQ2 col_n base_n emit gnd npn13G2 Nx=2

* cascodes, drains on the tank
* 120u/0.13u: tank from about 100 to 245 fF per side over the string span (tank bench, tt), nothing added
XMC1 tank_n vtune col_p gnd sg13_lv_nmos w=120u l=0.13u ng=24
XMC2 tank_p vtune col_n gnd sg13_lv_nmos w=120u l=0.13u ng=24

* tail
* 420u/0.5u: 4.2 mA, the cascode gm must push its source pole (gm over the source capacitance)
* past the LO. 4.5 mA puts the cascode gate-source at 1.34 V at ff_hot on code 31's own resonance.
XMT emit vbn gnd gnd sg13_lv_nmos w=420u l=0.5u ng=42

.ends phase_shifter
