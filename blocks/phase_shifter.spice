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
* 2.75 kohm at 0.1 mA: vcc - 0.275 V. At code 0 the cascode source sits near vcc - 0.55 V,
* and a full-scale code step dips vtune by about 170 mV while the tree switches. With the
* feed-forward capacitors, vcc - 0.25 V put the pair's base-collector junction 0.415 V
* forward in that dip at ss_cold; 5.05 um gives 0.387 V and costs 0.1 to 0.6 deg of range.
XRrep vcc bias gnd rppd w=0.5u l=5.05u
* 2 kohm more keeps the replica NMOS drain under 1.32 V at 1.575 V vcc
XRdrop bias rep_d gnd rppd w=0.5u l=3.62u
XMrep rep_d vbn gnd gnd sg13_lv_nmos w=10u l=0.5u

* switching pair
* Nx=2: 1.75 mA per side, under the 3 mA per Nx of the model's fitted range, small Ccs on the cascode source
XQ1 col_p base_p emit gnd npn13G2 Nx=2
XQ2 col_n base_n emit gnd npn13G2 Nx=2

* cascodes, drains on the tank
* 84.6u/0.15u: the capacitor bank sets the band, so the cascodes only need the arc within
* one state. Overlap and junction capacitance stay put with width while the channel's swing
* grows with W x L, so the longer channel buys swing for each fF of fixed drain capacitance.
* Code 0 of the top state then stays clear of 29.5 GHz and state 1 holds 26.5 GHz with the
* transistors and the cap_cmim at opposite ends of their spread.
XMC1 tank_n vtune col_p gnd sg13_lv_nmos w=84.6u l=0.15u ng=18
XMC2 tank_p vtune col_n gnd sg13_lv_nmos w=84.6u l=0.15u ng=18

* feed-forward across the cascodes
* At low codes the saturated cascode delays the pair current through its source pole. A
* capacitor from each tank node to its own cascode source lets the tank swing lead that
* node, which takes back the lag at code 0; at high codes the channel shorts it out.
* 4.2u x 4.2u: about 27 fF, with the drawn drain-source coupling about 40 fF a side;
* 24 fF more than the drawing gave 93 against 86 deg at 29.5 GHz (ss_cold, top state).
XCF1 tank_n col_p cap_cmim w=4.2u l=4.2u
XCF2 tank_p col_n cap_cmim w=4.2u l=4.2u

* tail
* 420u/0.5u: 4.2 mA, the cascode gm must push its source pole (gm over the source capacitance)
* past the LO. 4.5 mA puts the cascode gate-source at 1.34 V at ff_hot on code 31's own resonance.
XMT emit vbn gnd gnd sg13_lv_nmos w=420u l=0.5u ng=42

.ends phase_shifter
