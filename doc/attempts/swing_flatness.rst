Output swing spread over the codes
==================================

The output buffer limits, so the swing at its output varies less over the codes than the tank
swing does. With the core extracted with resistance, the tank swings less and the buffer limits
less, and the spread over the 32 codes at 28 GHz and tt grew past the specification's 3 dB.
Each attempt is the codes bench at tt on the whole chain (redrawn core extracted with
resistance, `signoff sim` of scratch configurations with the changed output buffer in its
schematic and layout; the scratch copies were not kept).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Spread (dB)
     - Lowest swing (mVpp)
     - Result
   * - 1
     - The redrawn core as committed: buffer tail 1.4 mA, de-Q rppd 1u x 0.5u
     - 3.20
     - 371
     - Short by 0.2 dB. Largest step 4.61 degrees, smallest 1.27.
   * - 2
     - Buffer tail 1.2 mA, for sharper limiting
     - 3.03
     - 330
     - Short, and the swing falls toward its 300 mVpp floor.
   * - 3
     - Buffer tail 1.2 mA with the de-Q rppd at 1u x 0.65u
     - 3.05
     - 360
     - Short.

Neither change was kept, since neither meets the row and both cost swing at the other corners,
which were not run. The lever that worked before the resistance was extracted was the buffer
current (2.4 to 1.4 mA). What is left to try is more drive into the buffer without loading the
tank, which trades against the phase range.
