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

The design moved while the crossings ran, and they were not run again on the committed netlists. The range and irr cases ran with the phase-shifter tail at 4.0 mA and its bases at vcc - 0.2 V, the rotate, ibias and pin cases with the bases at vcc - 0.25 V, all with the output buffer at 2.4 mA and the level-shifter pull-downs at 6 um. The committed design has the tail at 4.2 mA, the buffer at 1.4 mA and 9 um pull-downs, which raised the range at ss_cold and 29.5 GHz from 91.4 to 95.6 degrees on the locked corner.

Results
-------

Every corner case holds every row it was run against (range at least 93.7 degrees, image rejection at least 37.1 dB, the full circle at 28 GHz). Two cases missed.

With ibias 20 % low, every tail carries 20 % less current, and the phase-shifter's source pole moves down with it. The range at 29.5 GHz fell to 87.7 degrees and the phase circle at 29.5 GHz to 351 degrees at tt. The chain takes its bias from the pin, so this case is listed in signoff/pending rather than mended. It was not run again on the committed design, whose range at that point has about 3 degrees more.

With 1.08 V code highs at ss_cold, the 0 to 31 step gave 1.80 degrees with vddh at 3.135 V and 96.8 degrees with vddh at 3.465 V: a level shifter never flipped, because its 6 um pull-down lost to the cross-coupled PMOS at the higher rail. The pull-downs are now 9 um (doc/failures.rst). A scratch copy of the settle deck that runs only the 0 to 31 step then gave 0.66 and 0.76 degrees at the two vddh values. The `make crossings` pin case on the committed netlists was started but did not finish within its 30 minute run limit on a loaded machine, so the table below still shows the 6 um run.

.. include:: crossings_table.rst
