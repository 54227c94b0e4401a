Phase range of the tank stage
=============================

The phase range per quadrant at 28 GHz must exceed the 90 degree quadrant step, or the phase circle does not close. The first cut fell short, so we tried the levers of the plan's Risks section in order, then the phase-shifter current. Every figure below comes from the schematic at tt unless a corner is named.

The first four attempts were hand runs of scratch copies of the tank deck (phase_shifter with output_buffer, driven by a 0.2 V sine through 200 ohm), measured as the output phase at code 0 (vtune = vcc + 0.25 V) and at code 31 (vcc + 1.0 V). The scratch copies were not kept. The last attempt used scratch copies of the range deck on the whole chain, with the phase DAC replaced by an ideal linear string for the hand run only.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Range at 28 GHz
     - Result
   * - 0
     - As planned: 120 um by 0.13 um cascodes, 200 pH, 1.5 mA tail
     - 84 degrees (tank), 88 (output)
     - Short. The tank reached f0 from 37 to 22 GHz, so the capacitance ratio was not the limit.
   * - 1
     - Wider cascode against the fixed tank capacitance: 160 um with 160 pH
     - 88 degrees (output)
     - No gain. More source capacitance gives more lag at code 0.
   * - 2
     - Narrower cascode with a larger coil: 40 um with 300 pH, and 60 um with 300 pH
     - 87 and 80 degrees (tank)
     - No gain. The swing drops with the width.
   * - 3
     - Lighter output buffer input: Nx=1 at 1.5 mA
     - 87 degrees (tank)
     - Small gain, and the output swing fell.
   * - 4
     - Phase-shifter tail current, whole chain: 2.5, 3.0 and 3.5 mA
     - 92, 96 and 99 degrees (94 at ss_cold, 102 at ff_hot, 3.5 mA)
     - Adopted at 3.5 mA. A higher cascode gm moves the source pole away from the LO.

Attempt 4 also gave 98.6 degrees at 26.5 GHz and 94.4 degrees at 29.5 GHz at tt. The cause of the shortfall is written up in doc/failures.rst.

Room for the layout and the AC-coupled bases
--------------------------------------------

Before the core was drawn, the range had to hold with 16 fF on each tank node and 8 fF on each cascode source (the schematic's 6 fF and 3 fF wire estimates plus 10 fF and 5 fF for the drawing). The phase-shifter and output-buffer bases had also just become AC-coupled, which cost range of its own. These runs are scratch copies of the range deck on the whole chain (schematic), reduced to quadrant 0 at codes 0 and 31, at ss_cold, the worst corner, with the loads added by the deck. The first row is the whole range bench with the same loads.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ss_cold 26.5 / 29.5 GHz (degrees)
     - Result
   * - 5
     - AC-coupled bases as first drawn: 250 fF and 1 kohm at the phase shifter, 150 fF and 1 kohm at the output buffer, 3.5 mA tail
     - 89.8 / 79.5 (tt 93.0 / 92.1 / 84.2 at 26.5 / 28 / 29.5)
     - Short. The pair only sees about 300 mVpp from the selector, so every loss in the coupling shows, and 1 kohm behind 150 fF loads the tank.
   * - 6
     - 400 fF and 2 kohm at the phase shifter, 3 kohm at the output buffer
     - 93.4 / 84.3
     - Kept. 1 kohm at the buffer alone costs 3 to 4 degrees.
   * - 7
     - Narrower cascode: 100 um, and 90 um, with the tail at 3.5 and 4 mA
     - 81.3 / 86.4 (100 um), 81.3 / 90.4 (100 um, 4 mA), 66.8 / 87.2 (90 um, 4 mA)
     - The arc moves up in frequency and shrinks. Rejected.
   * - 8
     - Phase-shifter tail 4.0, 4.5 and 5.0 mA, taken from the output buffer (2.5, 2.0 and 1.5 mA)
     - 95.4 / 89.4, 96.6 / 93.5, 96.8 / 96.1
     - 4.5 mA puts the cascode gate-source at 1.340 V at ff_hot on code 31's own resonance (23 GHz, 600 mVpp), against 1.271 V at 3.5 mA, so 4.0 mA is the most the stress row allows.
   * - 9
     - Smaller L1 (185 pH at 4.2 mA, 180 pH at 4.5 mA)
     - 89.3 / 92.1, 86.7 / 93.6
     - The low band loses more than the high band gains. Rejected.
   * - 10
     - Nx = 1 phase-shifter pair at 4 mA (less collector capacitance on the source node)
     - 95.1 / 86.3
     - Rejected.

We adopted attempt 8 at 4.0 mA with the output buffer at 2.4 mA (an even finger count keeps the drawn tail symmetric). On the extracted core, which came to about 20 fF per tank node and 17 fF per cascode source (13 fF of it between drain and source inside the cascode), the range bench gave 98.4 / 101.8 / 95.6 degrees at tt, 96.1 / 98.0 / 92.3 at ss_cold and 99.3 / 103.2 / 96.2 at ff_hot (26.5 / 28 / 29.5 GHz, `signoff sim signoff/biops.toml range --at flo_ghz=26.5,28,29.5`, extracted core, the other blocks schematic).

The extracted core did better than the schematic with the lumped loads (92.3 against 89.4 at ss_cold and 29.5 GHz), so loads to ground were a pessimistic stand-in for the drawing. Much of the extracted capacitance sits between the cascode's drain and source rather than to ground, and we have not run the case that separates the two.

Three later changes moved the range at ss_cold and 29.5 GHz on the extracted core (range bench, quadrants 0 to 3):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ss_cold 29.5 GHz (degrees)
     - Result
   * - 11
     - New phase DAC (interlock on both references, make-before-break drivers) and the phase-shifter bases from vcc - 0.2 V to vcc - 0.25 V for base-collector bias
     - 91.3 (DAC alone), 90.5 (both)
     - Thin.
   * - 12
     - Phase-shifter tail 4.2 mA
     - 91.4
     - Kept. The cascode gate-source reads 1.294 V at ff_hot on code 31's own resonance, under 1.32 V.
   * - 13
     - Output buffer from 2.4 to 1.4 mA, for the swing spread over the codes
     - 95.6 (26.5 GHz: 95.2; tt 97.2 at 26.5 and 98.2 at 29.5)
     - Kept. We have not run down why the range rose with it.

Note that every range figure above is read with a 1 ps maximum transient step, which reads about 3 degrees low against 0.25 ps at tt and 29.5 GHz (doc/failures.rst).

Resistance extracted
--------------------

The drawing above climbed through one cut a level on every RF path, which capacitance-only
extraction could not see. With resistance extracted the range at tt and 28 GHz fell from 102.1 to
-4.0 degrees, and the core alone from 132.2 to -0.5. We redrew the core with cut arrays
(layout/wiring.rst) and then chased what the chain still lost to resistance. Each attempt is the
range bench cut to quadrant 0 (codes 0 and 31; the four quadrants of the full bench agree within
0.2 degrees) on the whole chain with the extracted core, tt and 28 GHz unless noted. Where a
net's resistance was "zeroed", a copy of the extracted netlist had that net's resistors set to
1 mohm, to find which net mattered; those copies were scratch runs and were not kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt 28 GHz (degrees)
     - Result
   * - 14
     - Cut arrays on the tank, output, emitter, tail and supply paths, plates on every metal over the cascodes, the tank pins on TopMetal2
     - 81.1 / 82.5 / 76.1 at 26.5 / 28 / 29.5 GHz; 77.9 / 78.7 / 73.0 at ss_cold
     - Short. The same GDS with capacitance only gives 102.2, so resistance still cost 20 degrees. The plates added 9 fF per tank node.
   * - 15
     - Drain strips on their own cut columns to Metal5 instead of plates, the coil pins on TopMetal1; gnd rails doubled on Metal4 and joined by a TopMetal1 strap
     - 83.5
     - Tank capacitance down from 29.5 to 25.5 fF. Zeroing nets in turn: gnd +7.4, vtune +5.5, tank +3.0, emitters +0.8 degrees.
   * - 16
     - Substrate tie along the cascode drains
     - 89.6
     - Kept. Single cascode fingers had seen up to 300 ohm through the substrate to the nearest tie; now under 20 ohm.
   * - 17
     - Cascode gate bus: Metal1 bar doubled on Metal3 and Metal4 through cut arrays between the collector straps
     - 91.8
     - Kept. Shorting the two sides' gate nodes in the netlist gives the full 5.6 degrees; a 0.1 or 0.25 pF decoupling capacitor at each side gives nothing.
   * - 18
     - Nine instead of seven cut rows a drain strip (0.70 to 0.56 ohm)
     - 92.7
     - Kept.
   * - 19
     - Phase-shifter tail 4.4 mA
     - 93.3
     - Rejected for now: 0.5 degrees against the stress margin, which was not rerun.
   * - 20
     - Wider base straps and risers with cut arrays, gate taps reaching down over the pair, vbn on the axis past the cascodes
     - 93.4 / 94 / 84.3 at 26.5 / 28 / 29.5 GHz; 91.2 / 90.6 / 82.2 at ss_cold
     - Kept. The range holds at 26.5 and 28 GHz and is short at 29.5 GHz by 6 to 8 degrees.

The core now carries 28 fF per tank node against 20 fF in the first drawing, so code 0's
resonance sits lower and the arc shrinks at the top of the band. The remaining resistance still
costs about 8 degrees at 28 GHz (tank 2.7, cascode gates 2.5 to 3.3, bases 2.3, gnd 1.3). We
have not found a change that wins both band edges at once: a smaller coil or narrower cascodes
move the arc up in frequency and take the 1 degree of margin at 26.5 GHz and ss_cold
(attempts 7 and 9).

Tank bank
---------

One span cannot hold 26.5 and 29.5 GHz, so the tank gets a bank of switched capacitor pairs
under the DAC. Each attempt below is a scratch run outside the repository: quadrant 0 at codes 0
and 31 on the whole chain with the core extracted with resistance (the drawing of commit
b0ed9c1), trap at 0.75 ps. A narrower cascode was made by deleting fingers from that extracted
netlist, which leaves their wiring in place, and the bank and the feed-forward capacitors were
schematic devices added at the tank and cascode-source nodes. Figures are ss_cold, where the arc
is shortest.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ss_cold (degrees)
     - Result
   * - 21
     - The drawn core as it stands, for reference
     - 85.9 at 29.5 GHz
     - Short at the top of n257.
   * - 22
     - Cascodes cut from 120 to 100 um, no bank
     - 91.1 at 29.5, 87.4 at 28, 76.1 at 26.5 GHz
     - The top state needs less fixed capacitance, and a narrower cascode gives it without a smaller coil.
   * - 23
     - 100 um cascodes and two bits of 19 and 37 fF a side (12u and 20u switches)
     - 84.3 at 29.5 GHz with every switch off; 78.0 at 28 and 87.3 at 26.5 GHz with bit 0 on
     - Short in both states. The switches' off capacitance (about 16 fF a side) costs more than the narrower cascode gained, and the 20u switch still has Q near 9.
   * - 24
     - 80 and 90 um cascodes with the bank of attempt 23
     - 86.7 and 88.4 at 29.5 GHz
     - Short. Below 100 um the code-31 end runs out of swing.
   * - 25
     - A feed-forward capacitor from each tank node to its own cascode source, 8 and 16 fF, on the drawn core without a bank
     - 88.1 and 88.9 at 29.5, 94.8 and 98.4 at 26.5 GHz
     - Large gain at the low end. Deleting the drawn core's own 16.6 fF of drain-to-source wiring coupling cost 6.6 degrees at 29.5 GHz instead of gaining, which pointed here.
   * - 26
     - 100 um cascodes with 16 fF feed-forward, no bank
     - 99.8 at 29.5, 95.4 at 28, 82.8 at 26.5 GHz
     - The top state now has room for the bank's off capacitance.
   * - 27
     - As 26 with bit 0 of 19 fF (8u switch) and bit 1 of 30 fF (8u switch)
     - 93.6 at 29.5 and 97.5 at 28 GHz (state 0); 90.6 at 26.5 GHz (state 1)
     - State 1 is marginal at 26.5 GHz with the bit-0 switch at Q 7.
   * - 28
     - As 27 with 24 fF feed-forward and a 12u bit-0 switch
     - State 0: 93.2 / 101.3 / 99.0 at 29.5 / 28 / 27.25 GHz. State 1: 95.4 / 94.2 at 26.5 / 27.25 GHz. tt and ff_hot hold 92.1 or more in both.
     - Taken into the schematic and the drawing.
   * - 29
     - As 28 with a 16u bit-1 switch, for the n258 states
     - 84.2 at 29.5 GHz (state 0), 86.3 at tt
     - Rejected. Three more fF of off capacitance cost 9 degrees, because code 0 in state 0 sits close to its own resonance at 29.5 GHz, where the lag moves about 3 degrees per fF.

Transistors against passives
----------------------------

With fast transistors and slow resistors and capacitors (ff_hot_rc_wcs) the top state read 83.2
degrees at 29.5 GHz, and with the reverse (ss_cold_rc_bcs) state 1 read 89.6 at 26.5 GHz
(crossings/crossings.toml, doc/crossings.rst). Each attempt below is a scratch run outside the
repository: quadrant 0 at codes 0 and 31 on the whole chain with the core of commit 718f6f0
extracted with resistance, a device parameter edited in a copy of the extracted netlist unless
the row says drawn, trap at 0.75 ps, read over the 15 cycles before 1.5 ns (within 0.3 degrees of
a reading before 1.0 ns, 0.6 in attempt 40). "Top" is state 0 at 29.5 GHz in ff_hot_rc_wcs and
"bottom" state 1 at 26.5 GHz in ss_cold_rc_bcs, the two figures that failed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Top / bottom (degrees)
     - Result
   * - 30
     - None, for reference
     - 83.4 / 89.5
     - Both short. State 0 covers 26.9 to 29.25 GHz and state 1 26.57 to 27.6 GHz at every one of tt, ss_cold, ff_hot and the two crossings, so the two windows overlap by 0.7 GHz and miss both edges.
   * - 31
     - Feed-forward capacitors 27 to 20 fF
     - 89.0 / 86.8
     - Every knob that lightens the top state moves state 1 up as well and costs the bottom.
   * - 32
     - Cascodes 90 to 80 um (two fingers a side deleted)
     - 97.5 / 78.5
     - The swing goes with the width, so state 1 falls short.
   * - 33
     - Bit-1 switch 8 to 4 um
     - 88.6 / 88.6
     - The cheapest gain at the top: bit 1 serves only n258.
   * - 34
     - Bit-0 capacitors 3.5 to 4.0 um
     - 79.4 / 89.5
     - State 1 moves down but its peak arc falls as fast, so 26.5 GHz gains nothing.
   * - 35
     - Bit-0 switch 12 to 15 um
     - 81.1 / 90.1
     - A higher-Q bank lifts state 1 by 0.6 degrees for 2.3 at the top.
   * - 36
     - Output-buffer coupling capacitors 150 to 75 fF
     - 90.5 / 88.5
     - Costs 5 % of the swing at 29.5 GHz.
   * - 37
     - Output-buffer pair Nx 2 to 1
     - 97.2 / 86.1
     - Costs 10 % of the swing at 26.5 GHz.
   * - 38
     - Bit-1 switch 2 um
     - 91.1 / 88.0
     - Top met, bottom further off.
   * - 39 and 40
     - As 38 with buffer Nx 1 and feed-forward of 35, then 45 fF
     - 98.7 / 87.3, then 86.6 / 90.3
     - The feed-forward buys the bottom at about 2.3 degrees of top per degree, and raises the spread between the crossings. No mix of attempts 31 to 40 meets both.
   * - 41
     - Cascodes 85 um at 0.15 um
     - 86.2 / 93.7
     - The channel's swing grows with W x L while overlap and junction capacitance grow with W, so a longer, narrower cascode widens every state's window.
   * - 42
     - Cascodes 80 um at 0.17 um
     - 88.1 / 95.5
     - Code 31's swing falls 1 dB at 29.5 GHz: the spread at 28 GHz reaches 3.0 dB at ss_cold, and the band-edge swing at ff_hot falls to 257 mVpp.
   * - 43
     - As 41 with the bit-1 switch at 2 um
     - 93.9 / 92.5
     - Spread 2.65 dB at ss_cold, band-edge swing at ff_hot 284 mVpp against 310 before.
   * - 44
     - As 43 with the output-buffer tail at 1.6 mA
     - 93.8 / 92.7
     - Spread 2.80 dB, band-edge swing 310 mVpp. Drawn: cascodes 84.6 um at 0.15 um in 4.7 um fingers.
   * - 45
     - Attempt 44 drawn and extracted
     - 97.3 / 91.2
     - The drawing carries less switch wiring than the deleted fingers left.
   * - 46
     - As 45 with the bit-0 switch at 18 um (netlist)
     - 94.9 / 92.2
     - Drawn (four 4.5 um fingers), which balances the margins at the two edges, but fails the stress bench (below).

Attempt 46 then failed the stress bench: in state 3 at 29.5 GHz with the 600 mVpp LO, the 2 um
bit-1 switch, on, left its nodes swinging with the tank across its resistance, and its gate to
channel reached 1.375 V at ff_hot and 1.312 V at tt, against 1.32 V. The attempts below edit the
bank's switches in a copy of the extracted core of attempt 46. The stress figure is the worst
sg13_lv device of the stress bench's LO states with a bank switch on at 29.5 GHz and above, at
ff_hot; the range figures are the range bench's own deck (four quadrants, codes 0 and 31) at the
two failing cases.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Stress (V) / top / bottom (degrees)
     - Result
   * - 47
     - Bit-1 switch 4 um, bit-0 switch 12 um
     - 1.322 (state 3) / not run / not run
     - Over 1.32 V.
   * - 48
     - Bit-1 switch 5 um, bit-0 switch 12 um
     - 1.320 (state 2) / 92.9 / 91.9
     - At the limit.
   * - 49
     - Bit-1 switch 6 um, bit-0 switch 15 um
     - not run / 91.0 / 92.8
     - Less room at the top.
   * - 50
     - Bit-1 switch 6 um, bit-0 switch 12 um
     - 1.310 (state 2) / 92.1 / 92.1
     - Taken and drawn (two 3 um fingers); the bank's bit 0 is the first drawing's again.
