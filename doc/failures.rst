Design failures
===============

Each entry is a failure met while building the chain, with its cause and the fix that is now in the netlists.

Phase range short at the planned phase-shifter current
------------------------------------------------------

With the planned 1.5 mA tail, hand runs of scratch copies of the tank deck gave an output phase range of only 84 to 88 degrees at 28 GHz (schematic, tt), so the phase circle could not close. The tank itself retuned far more than needed: the transient fit of the tank bench gives f0 from about 35 to 23 GHz over the string span, a capacitance ratio of 2.3 to 2.5 against the 1.65 the plan needs (doc/tank.rst). The loss was elsewhere. A 120 um cascode has about 180 fF on its source, most of it gate-source capacitance, and with 0.75 mA its gm puts the source pole near 20 GHz. At code 0 the cascode is saturated, so the pair current reaches the tank through that pole and lags by about 50 degrees, which eats most of the tank's lead. At the top code the source node is part of the tank and the pole is gone, so the two ends of the arc lose different amounts of phase.

Fix: the tail was raised to 3.5 mA, which moves the pole up in proportion. The arcs grew to 96 degrees at 3.0 mA and 99 degrees at 3.5 mA (tt, 28 GHz), with 94 degrees at ss_cold. A wider cascode only moved the arcs between 26.5 and 29.5 GHz. The stress bench holds the larger tank swing to the 1.32 V limit. The levers are recorded in doc/attempts/phase_range.rst.

Quadrant switching pulled the bias line
---------------------------------------

The first quadrant selector switched each tail in its source. A tail that turned off let its source rise by about 0.3 V, and the gate-source capacitance of the 300 um tail pushed that step into the shared bias line. The line has about 10 pF on it and settles in about 10 ns, so vbn fell by 17 mV over a rotate run and the output swing fell by a third from the first quadrant to the last.

Fix: the hv switch now sits between the pair and its tail, so the tail sources stay on gnd and the gates see only the small drain overlap. The bias line also carries 2 pF of cap_cmim. vbn now stays within 1 mV over the run.

Twice-LO common mode moved I and Q apart
----------------------------------------

The input buffer puts a common-mode signal at twice the LO frequency on the limiter bases. Through about 130 fF of tail drain capacitance it modulated each limiter's tail current, which shifted I and Q in opposite directions by about 0.15 degrees per mV. At 600 mVpp drive this gave 2.6 degrees of quadrature error.

Fix: 70 ohm of rppd between each limiter's emitters and its tail NMOS. The error is now at most 0.5 degrees at every drive, frequency and corner (iq_tb block bench).

The first decoder could not drive the tail switches
---------------------------------------------------

The first quadrant decoder was sized for small switch gates, with NOR outputs from series hv PMOS. Each selector tail switch is a 160 um hv NMOS (about 0.4 pF of gate), so the enables took 1.5 ns or more to move, and in the rotate bench the quadrant never changed within its 0.85 ns hold. hv logic at 1.5 V is slow in any case: a stage with a fan-out of three takes about 0.4 ns.

Fix: NAND outputs into 60u/24u inverters, with the complements sized to match. An enable now rises 0.7 ns and falls 1.4 ns after the pin edge, so the rotate bench holds each quadrant for 2.5 ns and measures the last 10 cycles.

The first phase DAC made every chain run ten times slower
--------------------------------------------------------

The first DAC had a full transmission-gate tree, two-stage drivers, a comparator and latch-type run logic, about 240 hv devices. With the LO forcing 1 ps steps, ngspice evaluates every device at every step, and the chain ran at about 25 s per simulated ns against 3 s with an ideal DAC. Its operating point also failed to converge in some code and quadrant sequences ("Transient op failed, timestep too small" on the input buffer's replica).

Fix: a DAC of 121 hv devices. The tree is PMOS only, since an NMOS with its gate at vddh fades toward the top of the 1.68 to 2.58 V string. Each bit has one receiver, one latch shifter and one driver per polarity. The interlock became three devices around the root: a vcc sense, a root switch that opens while vcc is absent, and a pull of vtune to vcc, plus a clamp meant to hold vtune at vcc - Vt while the references are missing (the stress bench shows that the clamp loses to the tree, see signoff/pending). The benches also set itl1=1000 for the operating point, and run with reltol=1e-3 and method=gear: the range deck at tt (8 states of 0.85 ns with their operating points) took 161 s at reltol=1e-4 and 94 s at reltol=1e-3, and its figure moved by 0.07 degrees.

Offsets through the DC-coupled selector stall the phase shifter under mismatch
-----------------------------------------------------------------------------

In the irr run with mismatch (10 fixed-seed samples at tt, 24.25 GHz) the worst image rejection fell to 4.8 to 15.7 dB, against 56 to 61 dB without mismatch. Sample 4 showed the first cause. Its operating point matched the nominal one within a few mV everywhere but at the selector output, where sel_p and sel_n sat 160 mV apart (1.345 and 1.184 V). The limiters, the selector and the phase-shifter pair were DC-coupled, so the 10 % area spread of each npn13G2 gave a few mV of offset per stage, and the selector's load gain of about 8 multiplied it. The phase-shifter pair then sat mostly on one side.

The phase-shifter bases were AC-coupled first (cap_cmim, with a replica of the selector load level through rppd), and the worst samples only rose to 13.5 and 21.2 dB. A probe run of sample 2 (schematic chain, drawn core extracted, tt, 24.25 GHz, 200 mVpp) showed the second cause. The limiters do not limit at the lowest drive: the filter delivers 34 mVpp to their bases and they give about 100 mVpp. The I limiter's output sat 72 mV off balance, which parked the selected selector pair on one side. That pair's two input capacitances then differed, so the I path lost 3.5 dB and 5 degrees against the Q path.

Fix: the selector inputs are AC-coupled too (400 fF and 2 kohm to a replica at vcc - 0.2 V), so no DC offset passes from the limiters to the selector or from the selector to the phase shifter. The first four samples at 24.25 GHz went from 21.2, 13.5 and 35.4 dB to 39.8, 39.0, 39.9 and 34.6 dB.

Layout loads and the phase range
--------------------------------

The drawn core adds about 20 fF to each tank node and 17 fF to each cascode source, against the 10 fF and 5 fF budgeted. Of each tank node's 19.9 fF, 13 fF couples the cascode's drain to its source through the device's own Metal1 strips. The lever was current, not wiring: the phase-shifter tail went from 3.5 to 4 mA, taken from the output buffer, which pushes the cascode's source pole up. The range on the extracted core is 92.3 degrees at the worst point (ss_cold, 29.5 GHz), the search is recorded in doc/attempts/phase_range.rst.

Odd finger count cut the emitters from the tail
-----------------------------------------------

After the output-buffer tail went from 300 to 250 um with 25 fingers, LVS found one buffer npn too many and its emitter open. The drawing joins the drains of a tail in a bar from the first to the last drain strip. With an odd finger count the outer strip on one side is a drain and on the other a source, and the narrower device no longer reached the outer npn's emitter wire. Fix: an even finger count (240 um, 24 fingers), and the script now jogs on Metal3 to the drain bar where an emitter lies beyond it.

First drawing of the core failed DRC
------------------------------------

The first run of the layout script failed eight rule groups of the kit's deck. npn cells at a 7.0 um pitch left 0.30 um between their pSD rings against the 0.31 um rule (pSD.b), so the pitch is now 7.1 um. With l = 0.13 um the end gate contacts overhung the poly and Metal1 gate bars (Cnt.g, Cnt.h, M1.c), so both bars now run 0.12 um past the end fingers. Via pads wider than the wire under them left notches (M1.b, TM1.b), so the vtune tap, the drain bar and the TopMetal1 strips were widened to the pad. A de-Q resistor's EXTBlock sat too close to an npn ring (EXTB.c) and was moved out.

Bank gate line too close to its switch's source bar
---------------------------------------------------

The 0.4 um Metal2 gate line of the bit-1 switch, with its Via1 pad, ran 0.23 um below the switch's wide source bar for 1.75 um, where M2.e asks 0.24 um beside a line wider than 0.39 um over a run of more than 1.0 um. The kit's DRC deck as installed does not report it: its M2.e rule runs, in deep and in flat mode, and in the sign-off command's DRC, and finds nothing there. The space was found by a DRC run from outside the project. Fix: the line and its pad sit 0.03 um below the gate bar, 0.26 um from the source bar. On the fixed drawing, a scratch run of KLayout's plain space check on Metal1 to Metal5 at each level's .e and .f values and on TopMetal2 at TM2.bR, counting only runs longer than the rule's and pairs beside a line wider than the rule's, finds no other such space.

Quadrant step read against a short static run
---------------------------------------------

The first quadrant-step figure of the settle bench was 2.23 degrees at tt (schematic) and missed its 2 degree limit. The error did not come from the step. At code 16 the chain's own lag drifts by 2 to 2.3 degrees between 0.85 ns and 10.8 ns after the operating point, while vtune moves by about 4 mV, and a 10.8 ns static run at quadrant 0 drifts exactly as one at quadrant 2 does. At codes 0 and 31 the drift is 0.2 degrees or less, so the code steps never showed it. Fix: the quadrant step's static run lasts as long as the step run and is read over the same window, which gave 0.41 degrees at tt. The codes bench then still read every code at 0.85 ns, which is mended since (see Mid codes read before vtune settles).

Gear at a 1 ps step damps the tank
----------------------------------

The range at 29.5 GHz and tt reads 95.6 degrees at a 1 ps maximum step, 98.1 at 0.5 ps and 98.6 at 0.25 ps, but 80.8 at 2 ps and 56.2 at 4 ps (scratch copies of the range deck, extracted core). The integration method damps the high-Q tank and lowers its effective Q, which shrinks the arc. Every chain figure at 1 ps is therefore about 3 degrees pessimistic on range, while image rejection moves by less than 0.02 degrees of quadrature error.

On the core redrawn with resistance the same comparison at 29.5 GHz and tt gave 84.34 degrees with gear at 1 ps, and 87.92, 88.53 and 88.68 degrees with trap at 1, 0.5 and 0.25 ps (scratch copies of the range deck, commit 4b8294c). Trap converges as the square of the step and costs no more per step than gear. Its error in the chain's whole delay is larger than in the arc: the lag of quadrant 0 at code 0 moves 1.9 degrees from 1 to 0.5 ps. Fix: every bench runs with method=trap, at 0.75 ps where it reads phase between states at 28 GHz and above or swing (range, codes, rotate, stress, core_range) and at 1 ps where its figures are differences that converge there (irr, irr_drive, settle, power, quiet, model). The rotate bench gives its lags from quadrant 0 at code 0 instead of from the LO. The comparison of every bench with itself at half its step is in doc/convergence.rst.

Cascode overstress at power-up with a reference missing
-------------------------------------------------------

The first interlock sensed only vcc. With vcc up and a string end still at 0 V the clamp held vtune near vcc - Vt (about 0.55 V), which left the cascode drain 1.405 V above its source at tt (stress bench, supply ramps). Fix: one stack senses vcc, vrefl and vrefh together and, through two buffers, opens the root switch and pulls vtune to vcc while any of them is missing. A PMOS from vcc to vtune with its gate on vrefh covers the case where vddh is missing too and nothing can open the root. The clamp is gone. A first version was too slow on a 5 ns ramp (vtune reached 1.7 V with vcc absent at ff_hot), and 95 fF on the interlock supply fixed it.

The tree was pumped above vddh at every code step
-------------------------------------------------

Each tree line was driven from the opposite level-shifter node, whose rising edge is about 1 ns slower than its falling one. Switches therefore opened about 1 ns before their partners closed, the whole tree floated, and the rising gates pumped its nodes to 3.68 V and vtune to 2.64 V, 0.15 V above vrefh (stress bench with code steps, tt). Fix: each line now follows its own-polarity shifter node through a pre-driver, so every switch closes before its partner opens. Switches now close about 2 ns and open about 4 ns after the code pin at tt, which raised the settle error from 0.33 to 0.64 degrees.

Kicks below ground under nodes at vddh
--------------------------------------

Once the hv devices were probed during code steps, three nodes showed kicks below ground: a floating shifter node went to -0.35 V at tt on the pin edge, a fast closing line pulled its partner to -0.26 V at ff_hot, and the receiver output was kicked to -0.25 V at ff_hot. Fix: 4 um keepers with a 6 um and 1 um shifter, slow 1 um pre-drivers with 3 um long NMOS, 12 um line NMOS, and 37 fF on each receiver output.

Base-collector forward bias in the tuned stages
-----------------------------------------------

The output buffer's bases sat on the tank at vcc with their collectors at vcc, so at the mid codes whose tank resonates near the LO the base-collector junction went 0.56 V forward. AC coupling now puts the bases at vcc - 0.25 V, and the stress bench reads at most 0.26 V there at every corner (mid codes 11, 15 and 29 at their own resonances, 600 mVpp). The same bench then found the phase-shifter pair at 0.41 V (tt) and 0.42 V (ss_cold) at code 0, where the cascode source sits near vcc - 0.55 V. The make-before-break tree also draws charge from vtune on a 0 to 31 step and dips it by about 150 mV, which lowers the pair's collectors further. Fix: the phase-shifter bases moved from vcc - 0.2 V to vcc - 0.25 V.

npn13G2 below zero Vce in the selector's off pairs
--------------------------------------------------

The stress bench reads npn_min_vce_v of -0.145 V at ss_cold (code 31, 20 GHz). The devices are the quadrant selector's off pairs (XQ1N, XQ3P, XQ3N). Their tail switches are open, so their emitters float near the base level (about 1.16 V) while the shared load at vcc - 0.2 V swings below them. No current flows, so the junction sees no stress, but the model is used outside its fitted range. Fix: a 0.15u/0.5u sg13_lv NMOS on vbn bleeds each switched emitter to gnd (1.4 uA at tt, 0.7 uA at ss_cold). The stress bench at ss_cold now reads npn_min_vce_v of +0.528 V, on the input buffer, and +0.532 V on the selector. Image rejection at tt and 27 GHz moved from 61.43 to 61.54 dB.

Level shifters stuck at the 1.08 V minimum high
-----------------------------------------------

The crossings run of the settle bench at ss_cold with 1.08 V code highs gave 1.80 degrees with vddh at 3.135 V and 96.8 degrees with vddh at 3.465 V: on the 0 to 31 step at least one shifter never flipped. The pull-downs had been halved to 6 um, against 1u/1u loads, to reduce the pin edge's kick below ground, and at 3.465 V the cross-coupled PMOS won. Fix: 9 um pull-downs. The step error is now 0.66 and 0.76 degrees at the two vddh values, and the code steps at ff_hot put the sg13_hv devices at 3.585 V against 3.598 V with 12 um (scratch copies of the settle and stress decks).

Output swing spread over the codes on the extracted core
--------------------------------------------------------

The first sign-off run on the extracted core read swing_flatness at 3.31, 3.64 and 3.27 dB (tt, ss_cold, ff_hot) against 3 dB, after the output buffer had gone from 3 to 2.4 mA and its bases had been AC-coupled. Code 31's tank gives the least swing and codes 16 and 17 the most. More buffer current made it worse (4.2 dB at 3 mA, ss_cold), because a pair at higher current density limits more softly, and a 250 fF coupling cap gained nothing. Fix: the buffer tail went down to 1.4 mA, which gives 2.75 dB at ss_cold and 2.50 dB at tt between codes 0, 16, 17 and 31, with at least 416 mVpp (scratch copies of the codes deck, extracted core). The range at 29.5 GHz rose with it, to 95.6 degrees at ss_cold.

Model off the chain where vtune sees the DAC
--------------------------------------------

The first fit fed the core's vtune from the tap voltage through 1.5 kohm alone, as the core range bench does, and took the tank from every fourth code. Against the extracted chain at 28 GHz (tt) the model was within 2.35 degrees, most of it at codes 17 to 21, where the buffer's lag had been taken as a function of frequency alone although it moves with the tank's level. With the buffer's share fitted at each grid point instead, code 31 came out 2.6 degrees off (a refit of the same runs). The DAC's output is 2.6 to 5.1 kohm with about 240 fF on it (the bypass cap_cmim and wiring), and that capacitance, not the resistance, holds vtune against the LO current through the cascode gates. With each code's output resistance and capacitance in the core runs the worst error moved to codes 1 and 2 (2.50 degrees), because the string taps bend at both ends (code 0 to 1 is a 130 mV step, code 30 to 31 a 190 mV step) and the grid skipped them. Fix: the model bench reads each code's tap, output resistance and output capacitance from the DAC alone (an operating point and two small-signal points), the core runs see that source, and the grid includes codes 1, 2 and 30. The largest error fell to 1.09 degrees (model bench, tt).

One cut a level on every path of the drawn core
-----------------------------------------------

The first drawing climbed from each cascode's drain bar to the tank pin through one Via1, Via2,
Via3, Via4, TopVia1 and TopVia2 cut, about 39 ohm in series with a tank whose reactance is 25
to 57 ohm, and the output, emitter and supply paths did the same. Capacitance-only extraction
cannot see cut resistance, so every row passed. With parasitics "rc" the core alone gave -0.5
degrees of range at tt and 28 GHz instead of 132.2, and the chain covered none of the phase
circle. Fix: cut arrays and wide straps on every path that carries current, and resistance
extracted in both configurations (layout/wiring.rst). The planted fault tank_single_cut keeps the
old tank stack on one side and is caught by core_range.

The cascode gates of the two sides were not one node
----------------------------------------------------

With cut arrays everywhere, the chain still lost about 18 degrees of range to resistance at tt
and 28 GHz (83.5 against 102.2 for the same GDS with capacitance only). Zeroing the resistors of
one net at a time in a scratch copy of the extracted netlist showed that vtune cost 5.5 degrees
although its resistance was only a few ohm. The drain swings of the two cascodes are in
opposite phase, so the current they push through Cgd into the gates flows from one side's gates
to the other's. The 3.3 ohm between the two gate groups let a differential gate swing build up.
A decoupling capacitor at each side did nothing, since even 0.25 pF is about 23 ohm at 28 GHz.
Fix: the Metal1 gate bar climbs through cut arrays between the collector straps into a Metal3 and
Metal4 bus, which brought the resistance between the two groups to 1.6 ohm and the range up
by 2.2 degrees.

Substrate resistance under the cascodes
---------------------------------------

The same net-by-net search put 7.4 degrees on gnd. Most of it was the substrate: Magic reads it
as a resistive sheet, and the cascode fingers far from the ties beside them saw up to 300 ohm to
gnd. Their drain junctions make up much of the tank capacitance, so that resistance sat in series
with the tank. Fix: a substrate tie along the drain side of both cascodes, joined to the ties
beside them. Every finger now sees less than 20 ohm, and the range rose by 6 degrees.

Most of every operating point was wasted
----------------------------------------

The plain Newton start of each operating point meets NaN in the HBT self-heating and always
uses all of its 1000 iterations before gmin stepping starts, which then stalls at 500 iterations
a step. At tt one state of 0.85 ns spent 5772 iterations on its operating point. Fix: noopiter
and itl2=100 for every simulation, which gives the same node voltages within 1e-11 V in 1172
iterations and halves the time of a state.

Mid codes read before vtune settles
-----------------------------------

The codes bench and the model bench's chain reference read each code just before 0.85 ns after
its operating point. As the tank swing builds, the cascode gates in triode take about 4 fC from
vtune, which dips about 5 mV at code 16 and recovers through the DAC's 4.6 kohm output with a
time constant of about 3.1 ns (fitted). With vtune held at its tap by a source, the lag at code 16
drifts only 0.09 degrees over 10 ns, so neither the bias networks nor self-heating are the cause.
Codes up to 8 drift little because their cascodes are saturated.

.. list-table:: Lag change over the 10 ns after the reading window, tt, 28 GHz (degrees)
   :header-rows: 1

   * - Core, window
     - Code 8
     - Code 16
     - Code 24
   * - Schematic, read at 0.85 ns
     - 0.16
     - 1.96
     - 1.61
   * - Schematic, read at 8.85 ns
     - 0.04
     - 0.23
     - 0.19
   * - Previous drawing, extracted, read at 0.85 ns
     - 0.72
     - 2.21
     - 0.61
   * - Previous drawing, extracted, read at 8.85 ns
     - 0.06
     - 0.22
     - 0.08

These are scratch decks of one state each, run with `signoff sim` on copies of the chain. No
design change brought the early read under 0.3 degrees within the settle row: vtune fed through
only the string's own 1.3 kohm still drifts 1.35 degrees, 1 pF from vtune to vcc leaves 0.76
degrees and a time constant of about 8 ns, and a tree four times wider lowers the output
resistance but slows the DAC's own corner from 61 to 38 MHz. Reading every code at 8.85 ns
settles the figures (phase_step 4.81, phase_monotonic 1.84 degrees at tt on the previous drawing,
model error 1.14 degrees) but costs about 410 CPU-minutes more in CI, eight times the codes bench
and four times the model bench.

On the redrawn core we tried the tree once more. Levels 2 to 5 and the root switch two and four
times wider bring the output resistance at code 16 from 4.6 to 2.7 kohm and halve the drift (0.66
against 1.37 degrees from 0.85 to 10.85 ns, tt, trap at 0.75 ps). Their junctions add 1.1 pF,
though, so the DAC's capacitance below 10 MHz grows from 0.55 to 1.68 pF and its time constant
from 2.5 to 4.6 ns (ac runs of the DAC alone at code 16). A full-scale step from code 31 to 0 then
reads 2.16 degrees after 10 ns at ff_hot and misses the settle row, so the tree stays at 16 um.

Fix: the codes bench and the model's chain reference read the last 10 cycles before 6.85 ns.
Codes 8, 16 and 24 then agree with a reading 10 ns later within 0.25 degrees at every corner
(doc/settled.rst, `make settled`); codes 0 and 31 move less than 0.05 degrees. The model's
front-end runs are still read at 0.85 ns, but each grid point now stands at the vtune measured
over its reading window rather than at its tap, so the tank's parameters belong to the gate
voltage they were read at. The later reading costs about 80 CPU-minutes more in CI.

The core's own row did not guard the chain
------------------------------------------

core_range drove the core with 0.25 V per side through 135 ohm, 703 mVpp at its input, and tuned
vtune through 1.5 kohm with no capacitor. The selector gives 192 to 249 mVpp there, and vtune
sees the DAC. The large drive swung the cascode gates at twice the LO and added arc that the
chain never gets: 102.6 degrees at tt and 29.5 GHz, where the chain read 84.3 at the time.
Fix: the bench now drives the core from a stand-in of the selector output (the selector's rppd
load, wire and idle npn13G2 collectors, fed with the selected pair's current, set per corner and
frequency so the core input carries the chain's swing within 1.3 mV) and tunes it from the phase
DAC itself at codes 0 and 31. It reads at 2 ns, where every corner and frequency is within 0.2
degrees of a reading 10 ns later. The core then reads 87.4 to 89.96 degrees at 29.5 GHz and 93.4
to 98.5 at 26.5 and 28 GHz (the core's configuration in the whole `.ci/run` of commit 791cebf).
Because the 29.5 GHz point now fails without any fault, the layout fault
tank_single_cut could catch nothing, so that point is the row core_range_top and the fault is
held to core_range at 26.5 and 28 GHz, where the single cut reads 50 to 57 degrees.

The drawn bank loaded the top state
-----------------------------------

The first drawing of the bank, with 100 um cascodes, read 54.4 to 69.5 degrees at 29.5 GHz in
state 0 (range bench, three corners), where scratch runs with a schematic bank had promised
92 to 95. The four switch nodes carry 22 fF of wiring in all (6.2 to 7.2 fF each, to gnd, to the
other node of their switch, to the gate lines and to the buffer bases), and with the switches
off that wiring adds to the tank through the bank capacitors. Code 0 of state 0 sits close to
its own resonance at 29.5 GHz, where the lag moves 3 to 6 degrees per fF. A copy of the
extracted netlist without that wiring read 93.7 degrees at tt.

Fix: cascodes of 90 um (18 fingers) instead of 100 um, which gives back about 8 fF a side. In a
copy of the extracted netlist with two fingers a side deleted, state 0 then read 93.4 to 96.0
degrees at 29.5 GHz and state 1 92.3 to 93.4 at 26.5 GHz over the three corners, and the
redrawn core reads the figures in the README. A larger bit-1 switch for the n258 states was
rejected for the same reason: 16 instead of 8 um cost 9 degrees at 29.5 GHz in state 0
(doc/attempts/phase_range.rst, attempt 29).

Device stress with the bank
---------------------------

The sign-off run of commit f3fc7bf, the first with the bank, missed two stress rows that had
held before. The bank's bit-1 switch reached 1.376 V between gate and source at ff_hot (1.321 V at
tt) during the tank state step from 3 to 0 with a 600 mVpp LO, and the phase-shifter pair's
base-collector junction reached 0.415 V forward at ss_cold during the full-scale code step from 0
to 31.

Cause, read from the waveforms of the stress bench at ff_hot: the switch gate sits at vcc while on
and its nodes at vcc / 5, so gate to source is 1.26 V before anything moves, and the on switch's
nodes ripple by 30 to 45 mV at the LO. When a band pin falls, the receiver's slow rising edge
couples through the driver's Miller capacitance and lifts the gate 100 mV over vcc (1.674 V at
0.4 ns) before the driver's NMOS takes it down. For the pair, the full-scale code step dips vtune by
170 mV for about 1 ns while the tree switches (1.847 to 1.677 V at ff_hot), the cascode sources
follow it down, and the feed-forward capacitors add the pair's own tank swing to its collector in
antiphase to its base.

Fix: vbank moved from vcc / 5 to 0.225 vcc, and a 31 kohm rppd stands between each driver and its
switch gate, which filters the lift to 22 mV; the gate now falls in about 2 ns. vcc / 5 with the
resistor still read 1.297 V static and 1.310 V on the step, and vcc / 4 cost 0.9 deg of range at
26.5 GHz in state 1 (ss_cold, quadrant 0, scratch runs of the chain with the extracted core); 0.225
vcc costs 0.35 deg there. The pair's bases moved from vcc - 0.25 V to vcc - 0.275 V (a 2.75 kohm
replica resistor), which costs 0.1 to 0.6 deg of range at ss_cold in those runs. The sign-off run of
commit 3c35cd6 (chain with the core extracted with resistance) reads 1.247 / 1.208 / 1.298 V for the
worst sg13_lv device and 0.372 / 0.387 / 0.363 V for the base-collector junction at tt / ss_cold /
ff_hot. The worst sg13_lv figure at ff_hot is bit 1's switch in tank state 2, which the channel map
does not use, 22 mV under the limit.

With these netlists the supply ramp in the order refl, vddh, vcc, refh stopped at ff_hot with
"timestep too small" on the phase-shifter pair at 14.7 ns, as vcc rose, under both solvers. The
ramps then ran with a largest step of 0.1 ns instead of 0.2 ns, and that ramp took 6.6 s of CPU.

Tank states placed inside the capacitors' spread
------------------------------------------------

The locked corners move the resistors and capacitors with the transistors. Pulled apart, fast
transistors with slow resistors and capacitors (ff_hot_rc_wcs) read 83.2 degrees in state 0 at
29.5 GHz and closed only 334.1 degrees of the circle there, and slow transistors with fast
resistors and capacitors (ss_cold_rc_bcs) read 89.6 degrees in state 1 at 26.5 GHz and 357.8
degrees of circle (range and rotate benches on the crossings configuration, core of commit
718f6f0). Code 0 of state 0 sat about 1 GHz above 29.5 GHz with a loaded Q near 12, and the
feed-forward cap_cmim grows 10 % at wcs, which brought that resonance onto the LO. At the lower
edge, fast capacitors moved state 1 up and the arc at 26.5 GHz has no more than about 93 degrees
to give. State 0 covered 26.9 to 29.25 GHz and state 1 26.57 to 27.6 GHz at all five of tt,
ss_cold, ff_hot and the two crossings, so the two windows overlapped by 0.7 GHz and missed both
band edges.

Every way of lightening the top state moved state 1 up as well, and every way of adding arc at
26.5 GHz loaded the top state (doc/attempts/phase_range.rst, attempts 30 to 40). Fix: cascodes of
84.6 um at 0.15 um instead of 90 um at 0.13 um. The channel's capacitance swing grows with W x L,
while overlap and junction capacitance grow with W, so every state's window widens. The bit-1
switch went from 8 to 6 um, since bit 1 serves only the n258 state and its off capacitance loads
the top state. With a 2 um switch (and an 18 um bit-0 switch) the top read 93.6 degrees, but
on, the switch left its nodes swinging with the tank, and its gate to channel reached 1.375 V at ff_hot in the stress bench
(attempts 46 to 50). The longer channel lowers code 31's swing, so the output-buffer tail went
from 1.4 to 1.6 mA to hold 300 mVpp at 29.5 GHz with a 200 mVpp LO at ff_hot. The same two cases
now read 91.0 and 92.8 degrees, and both close the circle at 26.5 and 29.5 GHz (`make
crossings-passives` on the netlists of commit b46f44b). The rows range_passives and
circle_passives of the crossings configuration hold them.

With the cascodes at 84.6 um by 0.15 um the ramp in the order refh, refl, vcc, vddh stopped the
same way at ff_hot, at 14.7 ns on a 0.1 ns largest step, under both solvers (stress bench,
ff_hot). The ramps now run with a largest step of 0.05 ns, at which every order runs.
