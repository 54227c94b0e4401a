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

At each case we ran the range bench (26.5 and 29.5 GHz), the irr bench (29.5 GHz, no mismatch samples) and the rotate bench, and at the ibias cases the range and rotate benches at 29.5 GHz. The 1.08 V pin case is the settle bench, because an operating point solves the level-shifter latches into the right state whether or not they could flip, while a step shows whether they do and how fast.

The range and irr cases ran on the core with the phase-shifter tail at 4.0 mA and its bases at vcc - 0.2 V, the rotate, ibias and pin cases with the bases at vcc - 0.25 V. The committed core has the tail at 4.2 mA and the bases at vcc - 0.25 V, and the crossings were not run again on it.

Results
-------

Every case holds every row it was run against, except one. With ibias 20 % low, every tail carries 20 % less current, and the phase-shifter's source pole moves down with it. The range at 29.5 GHz then falls to 87.7 degrees and the phase circle at 29.5 GHz to 351 degrees. The chain takes its bias from the pin, so this case is listed in signoff/pending rather than mended: a reference that holds the tails within a few percent of nominal belongs to the bias design of the transceiver, which is outside this block.

PINS_RESULT

.. include:: crossings_table.rst
