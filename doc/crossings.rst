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

The cases were first run while the design was still moving, and two of them missed there: with ibias 20 % low the range at 29.5 GHz fell to 87.7 degrees and the circle to 351 degrees (tail at 4.0 mA), and with 1.08 V code highs at ss_cold and vddh 3.465 V a level shifter with a 6 um pull-down never flipped (96.8 degrees, doc/failures.rst). All cases were then run again on the committed netlists (commit e413c35, the commands of `make crossings` run side by side), and the table below is that run. The sign-off command judges every range row it holds at the frequencies given on the command line, so phase_range_band appears at 26.5 and 29.5 GHz too.

Results
-------

Every case holds every row it was run against. The range is at least 95.3 degrees at the corner cases (ss_cold_high, 26.5 GHz) and image rejection at least 38.3 dB (ss_cold_high, 29.5 GHz). The circle is whole at 28 GHz in every case.

With ibias 20 % low every tail carries 20 % less current and the phase-shifter's source pole moves down with it. The range at 29.5 GHz is now 93.3 degrees (99.6 degrees with ibias 20 % high), and the circle at 29.5 GHz is whole in both cases.

With 1.08 V code highs at ss_cold the 0 to 31 and 31 to 0 steps settle to 0.82 degrees with vddh at 3.135 V and 0.95 degrees with vddh at 3.465 V, and the quadrant step to 0.21 degrees, against 2 degrees.

.. include:: crossings_table.rst
