Crossings of the specification's ranges
=======================================

The locked corners move process, supply and temperature together: slow silicon with low supply in the cold, fast silicon with high supply in the heat. A real part can sit anywhere inside the ranges, so we ran the shortest chain benches once more with those pulled apart. The runs are `make crossings`, outside CI, on the configuration crossings/crossings.toml, which adds four corners to the sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Case
     - Process
     - vcc, vddh
     - Temperature
     - Resistors, capacitors, HBT
   * - ss_cold_high
     - ss
     - 1.575 V, 3.465 V
     - -20 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.425 V, 3.135 V
     - 85 C
     - bcs
   * - tt_rc_wcs
     - tt
     - 1.5 V, 3.3 V
     - 27 C
     - wcs resistors and capacitors, typical HBT
   * - tt_rc_bcs
     - tt
     - 1.5 V, 3.3 V
     - 27 C
     - bcs resistors and capacitors, typical HBT
   * - ff_hot_rc_wcs
     - ff
     - 1.575 V, 3.465 V
     - 85 C
     - wcs resistors and capacitors, bcs HBT
   * - ss_cold_rc_bcs
     - ss
     - 1.425 V, 3.135 V
     - -20 C
     - bcs resistors and capacitors, wcs HBT
   * - ibias 80 and 120 uA
     - tt
     - 1.5 V, 3.3 V
     - 27 C
     - typical
   * - code pins at 1.08 V
     - ss (ss_cold)
     - 1.425 V, 3.135 and 3.465 V
     - -20 C
     - wcs

At each case we ran the range bench (26.5 and 29.5 GHz), the irr bench (29.5 GHz, no mismatch samples) and the rotate bench, and at the ibias cases the range and rotate benches at 29.5 GHz. The two cases of transistors against passives run the range and rotate benches at 26.5 and 29.5 GHz (see below). The 1.08 V pin case is the settle bench, because an operating point solves the level-shifter latches into the right state whether or not they could flip, while a step shows whether they do and how fast.

Two interfaces are the user's to hold, so they have cases of their own. The string ends vrefl and vrefh come from outside the IP, and the tank coils sit outside the drawn core. Each is moved by a bench parameter of benches/chain.spice whose default leaves the chain as signed off.

.. list-table::
   :header-rows: 1

   * - Case
     - Parameter
     - Values
     - Benches and corners
   * - String ends against vcc
     - ref_offset_mv, both ends by the same amount
     - -25, -10, 0, +10, +25 mV
     - range (26.5 and 29.5 GHz) and midcode at tt, codes at tt at -25 and +25 mV, stress at ff_hot at +25 mV
   * - vcc against the string ends
     - vcc_offset_mv, string ends held at their nominal levels
     - -10, 0, +10 mV
     - midcode at tt
   * - Tank coil inductance
     - tank_l_ph, Q held at 10
     - 190 and 210 pH (200 pH -5 % and +5 %)
     - range (26.5 and 29.5 GHz) at tt, ss_cold and ff_hot, stress at ff_hot
   * - Tank coil Q
     - tank_q, 200 pH
     - 8 and 12 at 28 GHz
     - range (26.5 and 29.5 GHz) at tt, ss_cold and ff_hot, stress at ff_hot

The tank coils are the phase shifter's pair (tank_p and tank_n). The output buffer's coils stay at 200 pH and Q 10. A coil's series resistance follows its L and Q at 28 GHz, so the 210 pH coil also has 5 % more resistance. The midcode bench (crossings/midcode.sp) runs quadrant 0 at code 16 and 28 GHz alone and prints the lag, the swing and vtune - vcc. It reads the lag over the last 10 cycles before 8.85 ns, because vtune is still recovering from the cascode gates' charge at 0.85 ns, where the codes bench reads. It holds no row, so the report reads its figures from the printed log and fits the lag change against the offset. Stress runs at ff_hot only, where lv_stress is highest.

The cases were first run while the design was still moving, and two of them missed there: with ibias 20 % low the range at 29.5 GHz fell to 87.7 degrees and the circle to 351 degrees (tail at 4.0 mA), and with 1.08 V code highs at ss_cold and vddh 3.465 V a level shifter with a 6 um pull-down never flipped (96.8 degrees, doc/failures.rst). All cases were then run again on the committed netlists (commit e413c35, the commands of `make crossings` run side by side). The generated table at the end of this page is that run, which predates the interface cases. Their figures are in the tables below and join the generated table on the next whole `make crossings`. The sign-off command judges every range row it holds at the frequencies given on the command line, so phase_range_band appears at 26.5 and 29.5 GHz too.

Results
-------

Every corner, bias and pin case holds every row it was run against. The range is at least 95.3 degrees at the corner cases (ss_cold_high, 26.5 GHz) and image rejection at least 38.3 dB (ss_cold_high, 29.5 GHz). The circle is whole at 28 GHz in every case.

With ibias 20 % low every tail carries 20 % less current and the phase-shifter's source pole moves down with it. The range at 29.5 GHz is now 93.3 degrees (99.6 degrees with ibias 20 % high), and the circle at 29.5 GHz is whole in both cases.

With 1.08 V code highs at ss_cold the 0 to 31 and 31 to 0 steps settle to 0.82 degrees with vddh at 3.135 V and 0.95 degrees with vddh at 3.465 V, and the quadrant step to 0.21 degrees, against 2 degrees.

Transistors against passives
----------------------------

The two corners ff_hot_rc_wcs and ss_cold_rc_bcs hold the transistors at one end of their range and the kit's resistors and cap_cmim at the other. The tank states are placed by their capacitance against the cascodes' swing, so these two move the states furthest from where the locked corners put them: fast transistors with slow capacitors lower code 0's resonance in the top state onto 29.5 GHz, and the reverse raises state 1 above 26.5 GHz. Each case is kept as two rows of crossings/crossings.toml, range_passives (the range bench at 26.5 and 29.5 GHz) and circle_passives (the rotate bench at the same frequencies), run by `make crossings-passives` outside CI. Both benches run the chain with the core extracted with resistance, in the tank state that the channel map picks.

.. list-table:: range_passives and circle_passives, `make crossings-passives` on the netlists of commit b46f44b
   :header-rows: 1

   * - Case
     - Range at 26.5 / 29.5 GHz
     - Circle at 26.5 / 29.5 GHz
   * - ff_hot_rc_wcs
     - 95.96 / 91.03 deg
     - 360 / 360 deg
   * - ss_cold_rc_bcs
     - 92.82 / 98.72 deg
     - 360 / 360 deg

String ends
-----------

The cascode's state is set by vtune against its drain, which sits at vcc, and vtune is a tap of the string, so phase follows the string ends against vcc. The interface cases below ran on the core as drawn at commit 8521093, before its redraw for RF current, extracted with capacitance only, and with the other blocks as schematics. They have not been run again on the redrawn core, which is extracted with resistance and has less range at 29.5 GHz, so the margins below are those of the earlier core (signoff/pending).

.. list-table:: String ends moved together against vcc, tt
   :header-rows: 1

   * - ref_offset_mv
     - Range at 26.5 GHz
     - Range at 29.5 GHz
     - Lag change at code 16
     - vtune - vcc at code 16
   * - -25
     - 96.25 deg
     - 98.32 deg
     - -9.13 deg
     - 626.8 mV
   * - -10
     - 96.87 deg
     - 98.23 deg
     - -3.64 deg
     - 641.8 mV
   * - 0
     - 97.23 deg
     - 98.15 deg
     - 0
     - 651.8 mV
   * - +10
     - 97.57 deg
     - 98.05 deg
     - +3.60 deg
     - 661.9 mV
   * - +25
     - 98.01 deg
     - 97.85 deg
     - +8.88 deg
     - 676.9 mV

vtune follows the offset exactly (1.00 mV per mV), and the lag at code 16 moves 0.360 degrees per mV. A straight line fits the five runs to within 0.08 degrees. Code 16 sits at 0.539 of the string from vrefl (its segment lengths), so one end moved alone moves the mid-code lag by 0.166 degrees per mV of vrefl - vcc and 0.194 degrees per mV of vrefh - vcc. The range holds 90 degrees with at least 6 degrees to spare at every offset.

The upper side is bounded by stress. With both ends 25 mV high at ff_hot, lv_stress is 1.318 V against its 1.32 V, 28 mV above the 1.290 V of the same netlists at nominal string ends. The top code's cascode gate rises with vrefh, and the worst device is still a cascode of the phase shifter (xcore_xshift_xmc2 in the step from code 31 to code 0). hv_stress is 3.586 V and npn_bc_forward 0.358 V. Every row that was run holds with the string ends within plus and minus 25 mV of vcc + 0.25 V and vcc + 1.0 V. The codes bench at -25 and +25 mV (phase_step and phase_monotonic) is part of `make crossings` but has not run yet. On the netlists of commit b46f44b the range bench at -25 and +25 mV and the stress bench at +25 mV were run again, and the datasheet's Reference and supply tolerance gives them.

With the string ends held and vcc moved by 10 mV either way, the lag at code 16 moves -0.404 degrees per mV of vcc (tt, 28 GHz). Of that, -0.360 comes through vtune - vcc, which falls by 1.00 mV per mV of vcc, and the remaining -0.044 from the rest of the chain. A string-end source that does not follow vcc therefore turns every 10 mV of vcc drop into about 4 degrees of mid-code phase.

Coil window
-----------

A coil with less inductance raises the tank's resonance at every code, so the arc shrinks at the bottom of the band, and one with more inductance shrinks it at the top. A lower Q flattens the tank's phase slope and shrinks every arc by 5 to 7 degrees, so ss_cold, which starts lowest, misses first. A higher Q swings the tank harder and raises lv_stress.

.. list-table:: Range of the worst quadrant and lv_stress against the tank coils
   :header-rows: 1

   * - Coil
     - tt 26.5 / 29.5 GHz
     - ss_cold 26.5 / 29.5 GHz
     - ff_hot 26.5 / 29.5 GHz
     - lv_stress, ff_hot
   * - 200 pH, Q 10 (sign-off run)
     - 97.2 / 98.1 deg
     - 95.2 / 95.6 deg
     - 98.2 / 98.6 deg
     - 1.291 V (1.290 V on these netlists)
   * - 190 pH, Q 10
     - 91.54 / 99.62 deg
     - **89.51** / 96.68 deg
     - 92.79 / 100.86 deg
     - 1.281 V
   * - 210 pH, Q 10
     - 101.15 / 93.86 deg
     - 99.28 / 91.80 deg
     - 101.85 / 92.87 deg
     - 1.300 V
   * - 200 pH, Q 8
     - 92.29 / 91.50 deg
     - 90.11 / **88.66** deg
     - 93.27 / 92.17 deg
     - 1.268 V
   * - 200 pH, Q 12
     - 100.73 / 102.79 deg
     - 98.84 / 100.42 deg
     - 101.66 / 103.16 deg
     - 1.309 V

Two crossings miss phase_range, both at ss_cold: the 190 pH coil at 26.5 GHz (89.51 degrees) and the Q 8 coil at 29.5 GHz (88.66 degrees). Every other crossing holds it, with the 210 pH coil at 91.80 degrees (ss_cold, 29.5 GHz) closest. Stress holds in every coil case, and Q 12 takes lv_stress to 1.309 V, 11 mV under its limit. hv_stress (3.585 V) and npn_bc_forward (0.358 V) do not move with the coil. Both misses stand open. Q 12 together with string ends 25 mV high was not run. Adding the two shifts gives about 1.34 V, over the limit. On the netlists of commit b46f44b the 210 pH coil with Q 10 fails phase_range at ss_cold and 29.5 GHz (82.0 degrees, 84.1 at a quarter of the step), and the datasheet's Coil window gives the cases run on that core.

.. include:: crossings_table.rst
