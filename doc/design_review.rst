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
     - range at every corner; the crossings are not run yet (pending)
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
     - stress: vrefl and vrefh ramp as independent supplies in all 24 orders

The reviewers also noted three gaps without a failing case. The LO-removed run is now the quiet bench, a row of our own configuration. Floating digital pins and a 20 % error in ibias are not simulated yet.
