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
