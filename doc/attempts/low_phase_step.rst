Largest code step in the lowest tank state
==========================================

The own row low_phase_step holds the largest step between adjacent codes at 24.25 GHz, in the
state that the channel map picks there (state 3), to the specification's 8 degrees at typical.
The sign-off run of commit f3fc7bf read 8.52 degrees. The string taps are spaced for state 0 at
28 GHz, where the phase moves slowly near vrefh, so the top segment (tap 30 to vrefh) is the
longest of the string; in state 3 at 24.25 GHz the phase still moves fast there, and the last
step, code 30 to 31, is the largest.

Each attempt is the codes deck (all 32 codes, quadrant 0, read at 6.85 ns, trap at 1 ps) on the
chain with the extracted core of commit e4eb149 and the phase DAC edited in a scratch copy of the
netlists, run through benches/parts.py outside CI (not kept). Steps are in degrees; the 28 GHz
columns are the specification's phase_step row in state 0.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - 24.25 GHz, tt: largest step (codes)
     - 28 GHz, tt
     - 28 GHz, ss_cold
     - Result
   * - none
     - As committed: tap 29 to 30 4.620 um, tap 30 to vrefh 12.947 um of 20 um rhigh
     - 8.36 (30 to 31); 5.5 from 29 to 30
     - 5.42 (30 to 31)
     - 6.85 (sign-off run of f3fc7bf)
     - Over 8.
   * - 1
     - The channel map sends 24.25 GHz to state 2 (bit 1 alone) instead of state 3
     - 9.84 (30 to 31)
     - unchanged
     - unchanged
     - Worse, and the range there falls from 71.4 to 66.5 degrees. Not taken.
   * - 2
     - Tap 30 moved up the string: 6.820 um below it and 10.747 um above it, the string's length kept
     - 7.45 (29 to 30); 6.4 from 30 to 31
     - 5.13 (29 to 30)
     - 6.96 (29 to 30); 5.0 from 30 to 31
     - Met at 24.25 GHz, but the step moved past the balance point: the 29 to 30 step at 28 GHz and
       ss_cold grew from about 5 to 7.0 degrees.
   * - 3
     - Tap 30 moved up by 1.7 um instead: 6.320 um below it and 11.247 um above it
     - 7.02 (29 to 30); 6.8 from 30 to 31
     - not run
     - 6.60 (29 to 30); 5.3 from 30 to 31
     - Met at 24.25 GHz with 1 degree to spare, and the largest step at 28 GHz and ss_cold falls
       from 6.85 to 6.60 degrees. Taken into blocks/phase_dac.spice; the sign-off run reads it at
       every corner the rows name.
