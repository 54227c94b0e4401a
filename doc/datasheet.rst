BIOPS datasheet
===============

BIOPS is an LO quadrature generator and phase rotator for the 24.25 to 29.5 GHz 5G NR bands (n257, n258, n261) on IHP SG13G2. One copy sits in each antenna path of a phased-array transceiver. It takes a differential LO, returns it delayed by a programmed phase into the mixer's 70 fF per side, and covers the whole circle: a 2-bit quadrant selects I, Q, -I or -Q, and a 5-bit code adds a continuous lag of more than 90 degrees inside the quadrant.

How it works
------------

An npn13G2 input buffer drives a two-stage RC polyphase filter, whose limiting buffers give I and Q. The quadrant selector is four npn13G2 pairs on one load, with I, Q, -I and -Q on their bases and one tail switched on by the decoder. The phase-shift stage that follows carries the technique. Its npn13G2 pair works into a tank of a 200 pH coil and the drain capacitance of two sg13_lv cascodes. A 5-bit DAC on the 3.3 V rail drives the cascode gates (vtune) from vcc + 0.25 V, where the cascodes are saturated, to vcc + 1.0 V, where they are in triode. The drain capacitance grows as they go into triode, the tank's resonance falls from about 33 to 23 GHz, and the LO, which sits between those, lags more with each code. A limiting output buffer with a second, fixed resonance restores the swing.

Phase is the lag of the output fundamental behind the LO. A higher code adds lag, and each quadrant adds 90 degrees, so code 31 of one quadrant overlaps code 0 of the next. The drawn core (phase-shift stage and output buffer) is 53.5 by 93.2 um. The coils sit outside it.

.. image:: biops_core_layout.png
   :width: 300

Every stage is AC-coupled with cap_cmim where DC levels would stack or an offset would be multiplied into the next pair, and each base takes its bias from a replica through rppd. The DAC's string is rhigh between vrefl and vrefh with segments sized so that phase is near-linear in code, and its sg13_hv transmission-gate tree is driven from level shifters on the 1.2 V code pins. An interlock keeps the tree open and vtune at vcc while vcc is below about 0.8 V or a string end is missing. It does not protect the cascodes while vcc rises from there with the string ends already up.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Level
   * - vcc, gnd
     - supply
     - 1.425 to 1.575 V
   * - vddh
     - supply
     - 3.135 to 3.465 V, DAC level shifters and tree only
   * - lo_p, lo_n
     - input
     - 200 to 600 mVpp differential into a matched 2 x 50 ohm load (the open-circuit level is twice that), nominal 400 mVpp
   * - ibias
     - input
     - 100 uA into the pin, present whenever vcc is up (see Power-up and power-down)
   * - vrefl, vrefh
     - input
     - string ends at vcc + 0.25 V and vcc + 1.0 V within plus and minus 25 mV, from the 3.3 V rail through 100 ohm (see Reference and supply tolerance); they follow vcc on power-up and power-down as in operation
   * - quad[1:0], code[4:0], band[1:0]
     - input
     - 1.2 V CMOS from the sg13g2 standard cells; with 1.08 V highs a full-scale code step at ss_cold is more than 2 degrees from its final phase 10 ns after the step; band[1:0] selects the tank state from the channel map below
   * - out_p, out_n
     - output
     - at least 300 mVpp differential into 70 fF per side at 28 GHz with a 400 mVpp LO, every code (out_swing), and a spread over the codes of at most 3 dB with the same 400 mVpp LO (swing_flatness); other frequencies and drives are not held to them
   * - tank_p, tank_n, out_p, out_n coil ports
     - passive
     - 200 pH coils with Q 10 at 28 GHz to vcc, outside the core; the tank coils 200 pH with Q 10 (see Coil window)

The phase word comes from phase_control, a serial port on the standard-cell supply. A 7-bit word {quad, code} is shifted in MSB first on clk, along a daisy chain of antenna paths (sdo of one path to sdi of the next), and update copies every path's word to its outputs on the same clock edge. rst_n sets quadrant 0 and code 0.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - phase_control port
     - Direction
     - Function
   * - clk
     - input
     - serial clock, 100 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - sdi, sdo
     - input, output
     - serial data in and out of the 7-bit shadow register
   * - update
     - input
     - copies the shadow register to quad and code when high at a rising clk edge
   * - quad[1:0], code[4:0]
     - output
     - to BIOPS

Tank states and channel map
---------------------------

The tank carries a bank of two switched capacitor pairs under the fine DAC. Each bit is a
cap_cmim from each tank node to a differential sg13_lv switch, whose nodes sit at 0.225 vcc through
rppd, so the gate at vcc stays within 1.32 V. band[1:0] reaches the switch gates through
receivers and drivers on vcc and a 31 kohm resistor at each gate, so a gate moves in about 2 ns. State 0 (band = 0) has every switch off and serves the top of the band.

.. list-table::
   :header-rows: 1

   * - State
     - band[1:0]
     - Bank, per tank node
     - Used for
   * - 0
     - 00
     - both bits off, about 11 fF of switch capacitance
     - 27.15 to 29.5 GHz: n257 from 27.15 GHz, n261
   * - 1
     - 01
     - bit 0 on, about 19 fF through a 12 um switch
     - 25.1 to 27.15 GHz: n257 below 27.15 GHz, n258 from 25.1 GHz
   * - 2
     - 10
     - bit 1 on, about 30 fF through a 6 um switch
     - not used by the map
   * - 3
     - 11
     - both bits on
     - 24.25 to 25.1 GHz (n258)

The map is fixed per channel and the same at every corner, so no calibration picks the state.
The LO frequency alone selects it: a channel at or above 27.15 GHz uses state 0, one from 25.1 GHz
up to 27.15 GHz state 1, and one below 25.1 GHz state 3. States 0 and 1 both hold 90 degrees from
27.0 to 27.3 GHz at every corner (the row overlap_n257), so a channel near the boundary keeps its
range whichever state it runs in. State 2 (bit 1 alone) is left out of the map. Bit 1 has a small
switch to keep state 0's off capacitance low, and its Q of about 3 costs more arc than its
capacitance gains: state 1 reads more above 25.1 GHz and state 3 more below.

Operating conditions
--------------------

The three sign-off corners are tt (1.5 V, 3.3 V, 27 C), ss_cold (ss transistors, 1.425 V, 3.135 V, -20 C) and ff_hot (ff transistors, 1.575 V, 3.465 V, 85 C). The specification's ranges were also pulled apart once outside CI (doc/crossings.rst).

Power-up and power-down
-----------------------

vrefl and vrefh follow vcc on power-up and power-down as in operation, and ibias is present whenever vcc is up. The stress bench ramps vcc, vddh, vrefl and vrefh in every order, each in 5 ns, with ibias present, and lv_stress holds there. Nothing slower is a row.

The interlock's stack counts vcc as present from about 0.8 V, as the DAC's netlist says. With the string ends already up, a vcc that rises from there more slowly than the bench's ramps, or falls and comes back, lets vtune follow the tree to its tap while vcc is still low. At code 31 that is vrefh, about 1.7 V above the cascode drains at a vcc of 0.8 V, so the cascodes' gate to drain is far over the 1.32 V of the specification. Without ibias, the replica NMOS of the quadrant selector and of the output buffer sit off with their drains at vcc, which is over 1.32 V drain to source at every corner.

Results
-------

The results below are those of the core before the tank bank. The sign-off run of the design with the bank (commit b46f44b) is in the README's results table, and this section has not been remade from it yet (listed as datasheet_bank).

Every row comes from the whole sign-off run of commit b0ed9c1 in a clean clone with an empty HOME (`.ci/run`), with the drawn core extracted with wiring resistance. Every bench integrates with method=trap at a step its convergence record holds (doc/convergence.rst), and mid codes are read settled (doc/settled.rst). "Chain" rows simulate the whole chain with the drawn core extracted and the other blocks as schematics, "core" rows the extracted core alone, driven and tuned as the chain does, and "model" and "logic" rows the SystemVerilog model and the phase_control logic. Own rows are those of our own configuration, added to the specification's.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 14 18

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - function_tt, function (phase circle at 28 GHz)
     - 360 deg
     - 360
     - 360
     - 360
     - chain
   * - phase_range at 26.5 / 28 / 29.5 GHz (worst quadrant, deg)
     - at least 90
     - 93.3 / 95.5 / 88.3
     - 91.1 / 92.7 / 85.9
     - 94.1 / 96.4 / 88.1
     - chain, unmet at 29.5 GHz and listed
   * - phase_range_band at 24.25 / 25 / 25.75 GHz (stretch, deg)
     - at least 90
     - 72.5 / 81.8 / 88.7
     - 70.8 / 80.1 / 86.8
     - 74.1 / 83.0 / 89.6
     - chain, printed and gates nothing
   * - phase_step (largest step over the 32 codes at 28 GHz, deg)
     - at most 8
     - 4.72
     - 5.19
     - 6.54
     - chain
   * - phase_monotonic (smallest step, deg)
     - at least 0
     - 0.84
     - 0.49
     - 0.76
     - chain
   * - out_swing (smallest over the codes at 28 GHz, 400 mVpp LO, mVpp)
     - at least 300
     - 383
     - 330
     - 395
     - chain
   * - swing_flatness (spread over the codes at 28 GHz, 400 mVpp LO, dB)
     - at most 3
     - 2.97
     - 3.19
     - 3.04
     - chain, unmet and listed
   * - irr at 24.25 / 27 / 29.5 GHz, 200 mVpp (dB)
     - at least 25
     - 63.8 / 61.9 / 62.2
     - 71.9 / 47.6 / 37.7
     - 39.2 / 47.1 / 62.5
     - chain
   * - irr_mismatch, worst of 10 samples at 24.25 / 27 / 29.5 GHz (dB)
     - at least 25
     - 33.0 / 32.9 / 32.5
     -
     -
     - chain, mismatch at tt
   * - irr_30 (stretch)
     - at least 30
     - met, as irr_mismatch
     - met, as irr
     - met, as irr
     - chain, printed and gates nothing
   * - irr_drive (own) at 24.25 / 27 / 29.5 GHz, 400 and 600 mVpp (dB)
     - at least 25
     - 47.2 / 55.4 / 53.3
     -
     -
     - chain
   * - settle (10 ns after a 0 to 31 or 31 to 0 step, deg)
     - at most 2
     - 0.70
     - 0.65
     - 1.47
     - chain with the extracted core; on schematic transistors, where the specification states the row, the step settles slower at ss_cold (see below)
   * - settle_quadrant (own, 10 ns after a quadrant step, deg)
     - at most 2
     - 0.008
     - 0.09
     - 0.03
     - chain
   * - power (mW)
     - at most 36
     - 32.3
     -
     -
     - chain
   * - lv_stress (sg13_lv, V)
     - at most 1.32
     - 1.246
     - 1.208
     - 1.268
     - chain
   * - hv_stress (own, sg13_hv, V)
     - at most 3.6
     - 3.405
     - 3.232
     - 3.582
     - chain
   * - npn_bc_forward (own, V)
     - at most 0.4
     - 0.371
     - 0.387
     - 0.359
     - chain
   * - quiet (own, output with the LO removed, mVpp)
     - at most 10
     - 0.004
     - 0.003
     - 0.003
     - chain
   * - core_range (own, core alone at 26.5 / 28 GHz, deg)
     - at least 90
     - 95.8 / 97.6
     - 93.4 / 94.5
     - 96.6 / 98.5
     - core, extracted with resistance
   * - core_range_top (own, core alone at 29.5 GHz, deg)
     - at least 90
     - 90.0
     - 87.4
     - 89.9
     - core, unmet and listed
   * - model (largest model error over the codes at 28 GHz, deg)
     - at most 3
     - 1.55
     -
     -
     - model against the chain
   * - model_taps (own, model's string taps against vtune in the chain, mV)
     - at most 1
     - 0.01
     -
     -
     - model against the chain
   * - logic_bench (failures), logic_reset (unknown output bits)
     - 0
     - 0, 0
     -
     -
     - logic, Icarus
   * - logic_setup, logic_hold (ns, slow and fast corner with 5 % derate)
     - at least 0
     - 6.09, 0.199
     -
     -
     - logic, routed
   * - logic_route (routing and antenna violations)
     - 0
     - 0
     -
     -
     - logic, routed

The settle figures above are from the extracted core. On schematic transistors, where the specification states the row, the full-scale step of the design with the bank reads 0.58, 1.38 and 0.35 degrees at tt, ss_cold and ff_hot with 1.2 V code highs: slower than on the extracted core at ss_cold (0.73 degrees in the sign-off run of commit b46f44b) and faster at the other two. With 1.08 V highs at ss_cold it reads 2.03 degrees with vddh at 3.135 V and 2.33 degrees at 3.465 V, over the row's 2 degrees. These are the settle bench with --schematic, run outside CI on the netlists of commit b46f44b: `signoff sim` of signoff/biops.toml at tt and ff_hot, and of crossings/crossings.toml with its vhigh and vddh parameters at ss_cold.

The settle row reads a full-scale step, which ends on an end tap of the string where the DAC's output resistance is low. A one-code step at mid codes settles far slower. The slowest one-code step is the mid-scale carry (15 to 16). Its phase swings by tens of degrees and is far from its final value 10 ns after the step. On the core before the tank bank, a step of the code from 6 to 7 at 28 GHz (tt, one run of a scratch copy of the codes deck outside CI: the chain with the core extracted with resistance and the other blocks as schematics) let vtune fall 63 mV while the tree's break-before-make left it open, then overshoot its final level by 48 mV when the new path closed, and the lag was still 7.5 degrees from its final value 10 ns after the step and 0.3 degrees after 20 ns. No row reads a small step yet, no run of the project's own gives a settling time for the carry step, and it is listed (small_step_settle).

The stress bench also prints the lowest npn13G2 Vce. The quadrant selector's off pairs once floated their emitters to -0.145 V Vce at ss_cold, and a bleed of about 1 uA on each switched emitter now holds them (doc/failures.rst).

Image rejection under mismatch over 100 samples at tt and 28 GHz was 30.1 dB at worst with a median of 37.8 dB (`make mismatch` on the netlists of commit 7d0d58d, an earlier drawing of the core, with gear at 1 ps), and the crossings of the specification's ranges held every row they were run against (doc/crossings.rst, also an earlier drawing). Neither has been made again on this core and setting; both are listed for a rerun.

Reference and supply tolerance
------------------------------

Phase follows vtune - vcc, and vtune is a tap of the string between vrefl and vrefh, which come
from outside. A path whose references do not follow its own vcc turns the difference into phase.
The crossings (doc/crossings.rst, tt, 28 GHz, on the previous drawing of the core with
capacitance-only extraction and gear at 1 ps) give these figures at code 16:

.. list-table::
   :header-rows: 1

   * - Cause
     - Phase at code 16
   * - vrefl and vrefh moved together against vcc
     - 0.36 deg per mV
   * - vrefl - vcc alone
     - 0.17 deg per mV
   * - vrefh - vcc alone
     - 0.19 deg per mV
   * - vcc moved with the string ends held
     - -0.40 deg per mV

The string ends must stay within plus and minus 25 mV of vcc + 0.25 V and vcc + 1.0 V. On this
core, both ends 25 mV low and 25 mV high hold phase_range at 26.5 and 29.5 GHz at tt, ss_cold and
ff_hot, at 93.7 degrees at worst (ss_cold, 26.5 GHz, 25 mV low; 93.6 at half the bench's step), and at 25 mV high lv_stress reads
1.309 V at ff_hot against its 1.32 V. These are the range and stress benches of
crossings/crossings.toml with their ref_offset_mv parameter, run outside CI on the netlists of
commit b46f44b with the core extracted with resistance. The codes, irr and settle benches have not
been run with offset string ends on this core (crossings_rerun). At the table's 0.36 degrees per
mV, a path whose references sit 10 mV off its vcc is 3.6 degrees off at mid codes, about one code
step: the range of 103.3 degrees at 28 GHz and tt in the sign-off run of commit b46f44b spreads
over 31 steps of 3.3 degrees on average.
Feeding each path's string ends from its own vcc keeps the phases of the array aligned.

Coil window
-----------

The tank coils set the arc's place in the band. A coil with more inductance lowers the tank's
resonance at every code and shrinks the arc at the top of the band, one with less shrinks it at
the bottom, and a lower Q shrinks every arc (doc/crossings.rst).

On this core, at ss_cold and 29.5 GHz in state 0, a 205 pH tank coil with Q 10 holds phase_range
at 94.8 degrees. A 210 pH coil fails it with Q 10, at 82.0 degrees, and holds it with Q 12, at
90.1 degrees. These are the range bench of crossings/crossings.toml with its tank_l_ph and tank_q
parameters, run outside CI on the netlists of commit b46f44b with the core extracted with
resistance. The bench's 0.75 ps step is not converged there: copies of these decks at half the
step read 95.6, 83.7 and 92.4 degrees, and the 210 pH coil with Q 10 reads 84.1 degrees at a
quarter of the step, so each figure rises with a finer step and the 210 pH coil with Q 10 stays
short of 90 at every step. The range falls steeply there, and a tank coil 5 % above 200 pH with
Q 10 fails. Coils below 200 pH, a Q under
10, the other corners and frequencies and the stress of a higher Q have not been run on this core.
The tank coils must be 200 pH with Q 10 until the coil crossings are made again (crossings_rerun).

Main curves
-----------

The plots are generated by tools/datasheet_plots.py at the end of `make curves`.

The curves below come from `make curves` on the netlists of commit e413c35, before the core was redrawn and extracted with resistance and with gear at 1 ps, so they are not converged, and have not been made again since (listed for a rerun). Phase and swing against code at 28 GHz for every quadrant come from the codes bench of the chain with the extracted core at tt. Each quadrant's arc covers more than 90 degrees, so the arcs overlap and the circle is closed.

.. image:: datasheet_phase_code.png
   :width: 480

.. image:: datasheet_swing_code.png
   :width: 480

Image rejection against frequency is the worst adjacent-quadrant pair at codes 0 and 31 and 200 mVpp, from the irr bench of the chain with the extracted core at tt, without mismatch (same run).

.. image:: datasheet_irr.png
   :width: 480

The model's phase map covers every quadrant and code from 24.25 to 29.5 GHz in 0.25 GHz steps. The plot shows quadrant 0 at every fourth code. The tank's f0 and loaded Q against vtune are the model's fit to the core's block runs (extracted core, tt, at the selector's real drive). Both come from the model bench as `make model-params` ran it on the same netlists.

.. image:: datasheet_phase_map.png
   :width: 480

.. image:: datasheet_tank.png
   :width: 480

The model
---------

phase_model (model/phase_model.sv) gives the lag and the swing at any quadrant, code and LO frequency from the equations of the chain. The code selects a string tap voltage. f0, the loaded Q, a gain and a delay of the tank are interpolated in vtune between grid points, and the tank adds atan(Q (f/f0 - f0/f)) of lag. The output buffer adds a fixed resonance of its own and limits in amplitude. The front end adds a lag for each quadrant, quadratic in frequency. Every parameter comes from block runs that the model bench (benches/model/model.py) makes at the corner itself: the DAC's taps and output impedance at every code, the core against vtune driven by the input buffer, polyphase filter and selector, and each quadrant's lag at the core input. The bench then takes the chain with the extracted core at every code at 28 GHz, read settled at 6.85 ns, from the codes deck at the same corner (the codes bench's own run of it where both ran on the same netlist), and prints the largest difference, which is the model row. In the sign-off run that difference is 1.55 degrees at tt. Because the front-end runs are read at 0.85 ns, each grid point is placed at the vtune measured while it was read.

Away from 28 GHz the map is the model's alone. Its arc from code 0 to code 31 can be set against the range bench, which runs the chain at codes 0 and 31. The table below is from the sign-off run of commit 93550d9, on the first drawing of the core with capacitance-only extraction and gear at 1 ps, and has not been made again (listed with the curves):

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - 24.25
     - 25
     - 25.75
     - 26.5
     - 28
     - 29.5
   * - Model arc (deg)
     - 71.3
     - 82.8
     - 90.8
     - 96.1
     - 100.3
     - 97.4
   * - Chain range (deg)
     - 70.1
     - 82.0
     - 91.0
     - 97.2
     - 102.1
     - 98.1

What changed from the 22 nm FD-SOI design
-----------------------------------------

The technique comes from "Power-efficient LO phase-shifting chain for sub-30 GHz 5G NR phased-array transceivers in 22 nm FD-SOI" (chapters 4 and 5). Its ratios do not carry over to SG13G2, and the design changed in five places.

Cascode capacitance ratio. The 22 nm design used complementary NMOS and PMOS cascodes and reached 1.8 to 1 in drain capacitance (130 to 230 fF) with an average Q of 10 (section 4.3). SG13G2's sg13_lv channel is short for capacitance, so overlap and junction charge dominate, and the body sits at ground, which raises the threshold near the rail. We use NMOS cascodes only, 84.6 um by 0.15 um per side. The channel's capacitance swing grows with W x L while overlap and junction capacitance grow with W, so the channel is longer than the minimum. On the first cut, with 120 um by 0.13 um and nothing else on the tank, the tank's f0 moved from 33.0 to 23.2 GHz at the real drive, a capacitance ratio of about 2.0, but the loaded Q was only 4.5 to 7.7 because of triode loss and the coil's Q of 10. The wider swing in f0 makes up for the lower Q, and capacitance is no longer the limit.

The source pole. At code 0 the saturated cascode passes the pair current through its own source pole (gm over about 180 fF), which lags at 29.5 GHz while the top code, in triode, does not. This delay, not capacitance, sets the range at the top of the band.

Current. To push the source pole up, the phase-shifter tail carries 4.2 mA (6.3 mW at 1.5 V) against 5.6 mW for the whole 22 nm phase shifter at 0.85 V. The output buffer carries 1.6 mA, because the limiting buffer has swing to spare.

String ends following vcc. The cascode's state is set by vtune against its drain, which sits at vcc. Fixed string ends would lose triode at the top code at high supply, so vrefl and vrefh follow vcc at vcc + 0.25 V and vcc + 1.0 V. The string top is then above the specification's "about 2.2 V", and the binding limit is the 1.32 V stress on the cascodes.

AC coupling. The 22 nm chain was DC-coupled. In SG13G2 the kit draws each npn13G2's area with a 10 % sigma at any size, and the first cut, DC-coupled from the limiters through the selector into the phase shifter, lost 20 dB of image rejection to the stacked offsets. Every such stage is now AC-coupled with a replica bias.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the chain's noise is an estimate from .noise (`make noise`, benches/blocks/noise.sp). It is taken at an operating point with the LO off, quadrant 0 and code 16, where every stage has its full small-signal gain, so it errs high for a chain whose stages limit. The differential output noise density at 28 GHz is 45.6 nV/sqrt(Hz) at tt, 39.0 at ss_cold and 38.3 at ff_hot. Against the 618 mVpp that code 16 gives at tt, the additive noise floor is about -134 dBc/Hz, of which half, about -137 dBc/Hz, is phase noise once the next stage limits. These are estimates, not simulated in transient.
