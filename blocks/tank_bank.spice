* Tank bank: two switched capacitor pairs across the tank, gates from the band driver
.subckt tank_bank gnd tank_p tank_n gate0 gate1 vbank

* A differential switch between the two capacitors puts half its resistance and its own
* junction on each side, and the switch nodes sit at vbank (0.225 vcc), so the gate
* at vcc stays under 1.32 V and the off junctions are reverse biased.

* bit 0, about 19 fF a side
* 3.5u x 3.5u with a 12u switch: Q about 11 at 27 GHz, 6 fF a side when off. The bank is
* an eighth of the tank, so its Q costs little, while each fF off costs the top state arc at
* 29.5 GHz, where code 0 sits close to its own resonance.
XC0P tank_p bit0_p cap_cmim w=3.5u l=3.5u
XC0N tank_n bit0_n cap_cmim w=3.5u l=3.5u
XM0 bit0_p gate0 bit0_n gnd sg13_lv_nmos w=12u l=0.13u ng=4
* 0.5u x 20u: about 11 kohm, 0.3 ns on the switch nodes
XR0P bit0_p vbank gnd rppd w=0.5u l=20u
XR0N bit0_n vbank gnd rppd w=0.5u l=20u

* bit 1, about 30 fF a side
* 4.5u x 4.5u with a 6u switch: Q about 3, 4 fF a side when off. It serves the n258
* state only, so it is as small as the switch may be: on, its nodes swing with the tank
* across its resistance, and below 6u the gate to channel reaches 1.32 V at ff_hot.
XC1P tank_p bit1_p cap_cmim w=4.5u l=4.5u
XC1N tank_n bit1_n cap_cmim w=4.5u l=4.5u
XM1 bit1_p gate1 bit1_n gnd sg13_lv_nmos w=6u l=0.13u ng=2
XR1P bit1_p vbank gnd rppd w=0.5u l=20u
XR1N bit1_n vbank gnd rppd w=0.5u l=20u

.ends tank_bank
