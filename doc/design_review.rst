Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported the faults below, each with its failing case. A second reading of the plan and the specification added the last two rows. The table keeps each finding in our own terms, with the fix that is now in the design and the bench figure that covers it. Figures named here are in the results table of the README, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At the top code the LO swing takes the drain end of the cascode out of triode for part of every cycle, which shrinks the range (tt, 26.5 GHz, 72 degrees estimated).
     - Blocks phase_range and function
     - String top at vcc + 1.0 V. The tank swing is held near 0.2 V peak per side by the phase-shifter current. The tank measurement showed f0 flat above vtune - vcc = 0.9 V, so the top code sits in full triode.
     - range (phase_range), rotate (function), tank bench
   * - 2
     - Code 0 drives the phase-shifter npn into quasi-saturation at ss_cold (Vce 0.24 to 0.37 V).
     - Blocks function at ss_cold
     - Code 0 at vcc + 0.25 V, phase-shifter bases fed from the selector at vcc - 0.2 V.
     - stress prints npn_min_vce_v, codes and range run at ss_cold
   * - 3
     - The tank swing reaches 0.4 V or more and puts the cascode gate-drain over 1.32 V at the top code, and a check at the band edges under-reads it.
     - Blocks lv_stress
     - The swing is set by design and checked with each code driven across its own tank resonance (20 to 40 GHz) at the highest LO drive.
     - stress (lv_stress)
   * - 4
     - Fixed string ends lose the top-code drive at high supply (ss, -20 C, 1.575 V).
     - Blocks phase_range at the crossings
     - String ends follow vcc (vcc + 0.25 V and vcc + 1.0 V) in every bench.
     - range at every corner; ss_cold_high in `make crossings` (95.3 degrees at 26.5 GHz, doc/crossings.rst)
   * - 5
     - Power-up in the wrong order overstresses the cascodes, and string ends before vddh forward-bias the tree's PMOS wells.
     - Device overstress
     - A root switch that opens the tree while vcc is absent, a pull of vtune to vcc, a clamp of vtune at vcc - Vt, and tree wells on the higher of vcc and vrefh. Still open: with vcc up and a string end at 0 V the clamp loses to the tree and the cascode sees 1.396 V (pending).
     - stress: supply ramps in all 24 orders of vcc, vddh, vrefl and vrefh with the LO off
   * - 6
     - No sg13_hv limit was stated, and the level shifters see the whole 3.465 V rail at ff_hot.
     - Unverifiable
     - hv devices held to 3.3 V at L of at least 0.6 um (NMOS) and 0.5 um (PMOS). Devices that see the whole rail are listed in the phase_dac netlist as 0.165 V over.
     - stress prints hv_max_v
   * - 7
     - An 80 um cascode cannot swing the capacitance needed.
     - Blocks phase_range
     - 120 um per side with nothing added. The tank bench measures f0 and loaded Q against vtune from transients.
     - tank bench, doc/tank.rst
   * - 8
     - A codes bench that steps the DAC through 32 settlings takes 25 to 50 minutes on one thread.
     - CI over its window
     - Every state starts from its own operating point (alterparam and reset in one deck) and runs 0.85 ns. The sign-off run still takes about 35 minutes on 8 cores, over the 30 minute aim (README).
     - CI wall time in the README
   * - 9
     - HBT area mismatch is larger than budgeted (10 % sigma at any size).
     - Degrades irr_mismatch
     - Nx = 4 in the limiters and the selector, filter capacitors 4.1 to 4.4 times the limiter input.
     - irr with 10 samples (irr_mismatch)
   * - 10
     - The input buffer at 4 mA lets its followers cut off at 29.5 GHz.
     - Degrades irr and power margin
     - Input buffer at 7 mA with degenerated pair and followers at 2.4 mA each.
     - irr at the lowest drive, power
   * - 11
     - Image rejection was checked only at 200 mVpp, where the input pair makes the least third harmonic. The polyphase filter shifts the third harmonic by about 90 degrees between I and Q instead of 270, so the limiters turn it into quadrature error that grows with drive.
     - Degrades irr at nominal drive
     - The input pair is degenerated (25 ohm per side), which keeps its third harmonic at 6 to 8 % at 600 mVpp. The limiters see at most 61 mVpp and add under 0.5 degrees.
     - irr_drive, a row of our own configuration at 400 and 600 mVpp, every corner
   * - 12
     - With vcc up and the references still at 0 V, an interlock that waits only for vcc connects the string and pulls vtune to 0 V, so the cascodes see 1.575 V gate to drain. Tree wells on vrefh would also clamp vtune near 0.7 V.
     - Device overstress
     - The stress bench ramps both references on their own, and the wells sit on the higher of vcc and vrefh. The case holds: the first-cut interlock waits only for vcc and the bench shows 1.396 V gate to drain with a reference at 0 V. The root switch must also open on a missing reference (pending).
     - stress: vrefl and vrefh ramp as independent supplies in all 24 orders, each in 5 ns; slower ramps are not run (datasheet, Power-up and power-down)

The reviewers also noted three gaps without a failing case. The LO-removed run is now the quiet bench, a row of our own configuration. A 20 % error in ibias is a case of `make crossings`, where the range at 29.5 GHz holds at 93.3 degrees with ibias at 80 uA (doc/crossings.rst). Floating digital pins are not simulated: phase_control drives every pin from reset on, and its reset test shows no unknown output.

Repairs after the review of the first-cut chain
-----------------------------------------------

Each finding of the review above, and each repair asked for with it, is closed or listed below. The runs named are `signoff sim` runs of the committed benches unless the row says scratch copy. Figures from the whole sign-off run are in the README.

.. list-table::
   :header-rows: 1

   * - Case
     - Fix
     - Run or row that shows it
   * - Scratch runs committed in the tree
     - Removed. Scratch decks and runs stay under build/, which git ignores.
     - `git ls-files` lists no run folder
   * - 11: offsets stack through the DC-coupled limiters, selector and phase-shifter pair
     - AC coupling with cap_cmim and a replica bias through rppd at the phase-shifter bases and at the selector inputs. The limiters carry only about 100 mVpp at 200 mVpp drive, so their offset had to be blocked before the selector too (doc/failures.rst).
     - irr_mismatch, 10 samples at 24.25, 27 and 29.5 GHz; `make mismatch` for 100 samples at 28 GHz: 30.1 dB at worst, every sample above 30 dB (doc/mismatch.rst)
   * - 12: no room for layout capacitance
     - Phase-shifter tail from 3.5 to 4 mA, taken from the output buffer, and larger base coupling and bias resistors. The search is in doc/attempts/phase_range.rst.
     - Scratch runs of the range deck with 16 fF per tank node and 8 fF per cascode source (doc/attempts/phase_range.rst; `make range-loaded` repeats them on the whole range bench and, on the committed netlists, gives at least 93.1 degrees at ss_cold and 29.5 GHz), then phase_range on the extracted core
   * - 13: output-buffer bases and collectors both at vcc
     - AC coupling puts the output-buffer bases at vcc - 0.25 V, and the phase-shifter bases moved to vcc - 0.25 V too. The stress bench now runs mid codes 11, 15 and 29 at their own resonances and probes every base.
     - npn_bc_forward, a row of our own (at most 0.4 V, every corner)
   * - 14: break-before-make of the tree's last level
     - Each line follows its own-polarity shifter node through a pre-driver, so every switch closes before its partner opens.
     - lv_stress and hv_stress, with code steps 0 to 31 and 31 to 0 at 600 mVpp and 23 GHz in the stress bench
   * - 15: level shifters never flipped at the 1.08 V minimum high
     - Run as a code step at 1.08 V in the crossings. The shifters flip, but on schematic transistors at ss_cold the step is over 2 degrees from its final phase after 10 ns, so the datasheet asks for 1.2 V highs.
     - `make crossings`, doc/crossings.rst
   * - 16: the power figure credits a sinking reference
     - Both references are counted at vddh, and a rail that sinks current is counted as zero. A unit test has a sinking rail in both orders.
     - power; test_cli_power_sinking_rail
   * - 17: quadrant changes not measured after 2.5 ns
     - A quadrant step (0 to 2 at code 16) in the settle bench, read 10 ns after the step against a static run of the same length.
     - settle_quadrant, a row of our own (at most 2 degrees, every corner)
   * - 18: sg13_hv devices over 3.3 V in ramps
     - Bound at 3.6 V, the highest IO supply at which the kit's own 3.3 V IO library is characterised.
     - hv_stress, a row of our own (every corner, ramps and code steps)
   * - Cascodes overstressed while a reference is missing (second review, case 2)
     - The interlock senses vcc, vrefl and vrefh together and opens the root switch while any is below about 0.8 V. A PMOS on vrefh holds vtune at vcc when vddh is missing too.
     - lv_stress, 24 supply orders of vcc, vddh, vrefl and vrefh, each ramp 5 ns. A vcc that rises more slowly with the string ends up is not covered, and the datasheet asks for the string ends to follow vcc
   * - npn13G2 below zero Vce at 600 mVpp
     - The devices are the selector's off pairs, whose emitters floated. A 0.15u/0.5u NMOS on vbn now bleeds each switched emitter (about 1 uA).
     - stress prints npn_min_vce_v: +0.528 V at ss_cold (`signoff sim` of the stress bench on the schematic selector with the previous core)
   * - CI over its 30 minute aim
     - A larger transient step was measured and rejected, because even 1 ps reads the range 3 degrees low against 0.25 ps. The time of each bench is in the README.
     - README, run time

Review of the signed-off chain
------------------------------

Rows 19 to 23 of the review of the signed-off chain, each with what was done and the run that
covers it. "The sign-off run" is the whole `.ci/run` of commit 3a78a78 in a clean clone, whose
figures are in the README.

.. list-table::
   :header-rows: 1

   * - Case
     - Fix
     - Run or row that shows it
   * - 19: every RF path of the drawn core climbs through one cut a level
     - Cut arrays and wide straps on the tank, output, emitter, tail, gnd and vcc paths, the tank wired on TopMetal1, resistance extracted (parasitics "rc") in both configurations. The arithmetic is in layout/wiring.rst: 0.45 ohm by hand and 0.56 ohm extracted from each tank pin to its drains. The chain's range then still fell short, which led to the gate bus and the substrate tie along the cascodes (doc/failures.rst).
     - core_range on "rc" at every corner and its "c" figures in doc/layout.rst; the planted fault tank_single_cut (caught by core_range); every chain row in the sign-off run. phase_range at 29.5 GHz and swing_flatness are short and listed, with their attempts in doc/attempts/.
   * - 20: codes and the model read each code 0.85 ns after the operating point
     - Read settled since: see row 20 of the review of the core redrawn with resistance below.
     - `make settled` (doc/settled.rst)
   * - 21: phase follows vtune - vcc and the string ends come from outside
     - Crossings with both string ends offset by -25, -10, +10 and +25 mV and with vcc moved against them. The datasheet states the tolerance (plus and minus 25 mV) and the phase per mV.
     - `make crossings` (string-end cases, doc/crossings.rst), run on the previous drawing of the core; the rerun on the redrawn core is listed (crossings_rerun)
   * - 22: lv_stress with a better coil
     - Crossings with the tank coils at 190 and 210 pH and at Q 8 and 12. Q 12 reads 1.309 V, under the 1.32 V limit. The 190 pH and Q 8 coils break phase_range at ss_cold (89.5 and 88.7 degrees), so the datasheet states the coil window.
     - `make crossings` (coil cases, doc/crossings.rst), on the previous drawing; rerun listed (crossings_rerun)
   * - 23: `make` stops in a fresh clone
     - The default target builds the layout first.
     - `make` in a fresh clone

Review of the core redrawn with resistance
------------------------------------------

Rows 20, 26, 27, 30 and 32 of the review of the core redrawn with resistance, with what was done
and the run that covers each. "The sign-off run" is the whole `.ci/run` in a clean clone named in
the README, whose figures are in its results table.

.. list-table::
   :header-rows: 1

   * - Case
     - Fix
     - Run or row that shows it
   * - 20: mid codes are read before vtune settles
     - The codes bench and the model's chain reference read the last 10 LO cycles before 6.85 ns. Codes 8, 16 and 24 then agree with a reading 10 ns later within 0.25 degrees at every corner, where the 0.85 ns reading was up to 1.5 degrees short at code 16 (tt). The model's front-end runs stay at 0.85 ns, and each grid point is placed at the vtune measured while it was read. A tree two to four times wider halves the drift but adds 1.1 pF of junction to vtune and misses the settle row at ff_hot (2.16 degrees), so the tree was kept (doc/failures.rst).
     - `make settled` (doc/settled.rst); codes and model in the sign-off run
   * - 26: gear at a 1 ps step reads the arc low
     - Every bench integrates with method=trap. Range, rotate, stress, irr_drive and core_range run at 0.75 ps, the rest at 1 ps, each within its tolerance of half its step (the convergence record; the codes bench moved from 0.75 to 1 ps on the design with the bank, after its own half-step check at tt, doc/attempts/ci_time.rst). Rotate gives its lags from quadrant 0 at code 0, because the chain's whole delay moves with the step far more than the phase between states. Image rejection near 60 dB still moves 0.3 to 0.8 dB at half the step, a few thousandths of a degree of quadrature, while the lowest figures, which the rows judge, move 0.13 dB at most (listed as irr_convergence).
     - `make convergence` (doc/convergence.rst); every row of the sign-off run
   * - 27: the core's own row does not guard the chain
     - core_range drives the core from a stand-in of the selector output and tunes it from the phase DAC itself, as the chain does (benches/core_range.sp).
     - core_range at every corner and the planted fault tank_single_cut in the sign-off run
   * - 30: code 0 to 1 steps 8.18 degrees at ff_hot
     - The string's lowest segment (142 mV) is split in two, and the two short segments of codes 26 to 28, where every corner steps less than 3 degrees, are merged to keep 31.
     - phase_step and phase_monotonic at every corner in the sign-off run
   * - 32: CI near the landing limit
     - Every chain bench prints the CPU time of each ngspice process it starts, and every ngspice process waits for one of a machine-wide pool of slots, one per core, so the configurations and parts never oversubscribe the machine. The planted fault code_bits_crossed is aimed at a tap check of the model at the operating points (model_taps) instead of the whole model bench, the model bench cuts its block runs into eight decks with the long chain reference first, and the tank bench, which no row reads, moved out of the sign-off configuration. Every part runs with the KLU solver and reruns a state that fails under it with the sparse one, and the benches that sign-off starts last take freed slots first. The run took 53.1 minutes and 400 CPU-minutes, inside the landing's limit, but the settled readings keep it above 45 minutes (doc/attempts/ci_time.rst).
     - the per-bench table in the README, made by `make bench-time` from the sign-off run; ci_time in signoff/pending

Review of the tank bank
-----------------------

Rows 24, 25, 28, 29 and 31 of the review of the core redrawn with resistance, with what was done
and the run that covers each. "The sign-off run" is the whole `.ci/run` in a clean clone named in
the README.

.. list-table::
   :header-rows: 1

   * - Case
     - Fix
     - Run or row that shows it
   * - 24: the code steps bunch at the band's lower edge (16.9 degrees at 24.25 GHz)
     - The lowest tank state serves 24.25 GHz, and its code sweep is held by own rows (low_phase_step, low_phase_monotonic, low_out_swing, low_swing_flatness) at typical. The largest step fell to 8.5 degrees, at the string's top segment; tap 30 moved 1.7 um up the string brings it to 7.0 degrees at 24.25 GHz and takes 28 GHz at ss_cold from 6.85 to 6.60 (doc/attempts/low_phase_step.rst).
     - low_phase_step and phase_step in the sign-off run
   * - 25: the swing at the upper band edge falls under 300 mVpp with a 200 mVpp LO
     - An own row (edge_swing, edges bench) reads codes 0, 8, 16, 24 and 31 at 24.25 and 29.5 GHz with a 200 mVpp LO at every corner, and the datasheet's pin table says where its 300 mVpp holds. The row is short by 61 mVpp at ss_cold and 29.5 GHz and is listed; three attempts on the output buffer (doc/attempts/edge_swing.rst) reached 300 mVpp only by taking swing_flatness or the top state's range to their edge.
     - edge_swing in the sign-off run; edge_swing in signoff/pending
   * - 28: the selector's lag moves with code, because the core's input loads it differently
     - Not isolated. The feed-forward capacitors across the cascodes gave far more arc (about 7 degrees at 26.5 GHz and ss_cold) than the 0.1 degree of this pull, so the selector was left as it is.
     - range at every corner in the sign-off run
   * - 29: one tuning span cannot hold n257, and a smaller coil does not buy the upper edge
     - Two switched capacitor pairs under the DAC with a fixed channel map: state 0 (every switch off) from 27.15 GHz, state 1 from 25.1 GHz, state 3 below. The cascodes are 84.6 um at 0.15 um, so state 0 carries less fixed capacitance than the first drawing even with the bank's off capacitance, and feed-forward capacitors from each tank node to its cascode source take back code 0's lag. States 0 and 1 both hold 90 degrees from 27.0 to 27.3 GHz at every corner. n258 stays under 90 degrees (stretch, listed).
     - phase_range and overlap_n257 at every corner, core_range in the core's configuration, overlap_n258 and phase_range_band printed, the planted fault band_bit_stuck
   * - 31: the swing spread over the codes exceeds 3 dB
     - The narrower cascodes and the feed-forward capacitors raise the swing at code 31, and the spread at 28 GHz in state 0 stays under 3 dB at every corner with the buffer tail at 1.6 mA.
     - swing_flatness at every corner in the sign-off run
   * - Crossings, transistors against passives: 83.2 degrees at 29.5 GHz, 89.6 at 26.5 GHz (extracted core, commit 718f6f0)
     - Cascodes 84.6 um at 0.15 um, bit-1 switch 6 um, buffer 1.6 mA (doc/failures.rst)
     - range_passives, circle_passives
   * - Datasheet claims wider than the runs: power-up order, 1.08 V code highs, coil window, string ends, one-code settling, LO level
     - Each narrowed to what this core's runs hold, failing cases in words
     - Datasheet pin table, Power-up and Coil window sections

Model, control logic and faults
-------------------------------

The plan's sections on the model and the logic were worked through against what was built. Each case below has the run or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 14 30 26

   * - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A model fitted from runs that share the chain's own results would agree with the chain by construction.
     - Model row without meaning
     - The model bench makes its own block runs: the DAC alone, the core driven by the front end with vtune from a source, and each quadrant at the core input. The chain at every code is run only to be compared.
     - model (at most 3 degrees, tt)
   * - The DAC's output impedance is part of the tank's drive: a model that feeds vtune from an ideal tap misses the LO current through the cascode gates.
     - Model error up to 2.6 degrees at code 31
     - Each code's tap, output resistance and output capacitance come from the DAC run and feed the core runs (doc/failures.rst).
     - model
   * - The string taps bend at both ends, so a coarse grid in vtune misses codes 1, 2 and 30.
     - Model error up to 2.5 degrees
     - Grid at codes 0, 1, 2, 4 to 28 in steps of 4, 30 and 31.
     - model
   * - A slip in the top level that the model cannot see, for example two code pins crossed on their way to the DAC, would leave every block run unchanged.
     - Wrong phase in the product
     - The model row compares the model with the chain at every code, and model_taps compares the model's string taps with vtune in the chain at every code's operating point, so such a slip is caught. The planted fault code_bits_crossed is aimed at model_taps, the shorter of the two.
     - model, model_taps, fault code_bits_crossed
   * - Reset while a word is half shifted, with the clock stopped high or low, or with unknown inputs, could leave an output unknown.
     - Unknown phase after power-up
     - Both registers reset asynchronously. The reset test drives X on sdi and update and checks every output bit.
     - logic_reset (Icarus)
   * - Two paths in a chain must take their words from one 14-bit stream and switch on the same clock edge, and a word shifted without an update must not reach the outputs.
     - Wrong beam
     - The self-checking bench chains two paths behind two models, checks every clock edge against a reference of the chain, and plants a word-order slip (phase_word_order).
     - logic_bench, fault phase_word_order
   * - The routed logic must meet timing at the slow and the fast corner with a 5 % derate, and the stock flow repairs only one corner.
     - Setup or hold fails in silicon
     - The flow repairs at both corners (CORNERS = slow fast) with a hold margin, and the slack is read again from the final database with one corner's Liberty at a time.
     - logic_setup, logic_hold, logic_route
   * - The chain's additive noise is not simulated in transient, because ngspice's devices are silent there.
     - Unverified noise
     - An estimate from .noise with the LO off, where every stage has its full small-signal gain, so it errs high. It is given in the datasheet as an estimate.
     - `make noise`
