The drawn core with and without wiring resistance
=================================================

The core (phase_shifter with output_buffer) is drawn by layout/biops_core.py and extracted by
Magic. Both sign-off configurations extract it with resistance (parasitics "rc"). The table gives
the core's own row, core_range, for the same GDS extracted both ways, so the difference is what
the wiring costs. The core alone is driven by a 0.25 V sine per side through 135 ohm and tuned by
an ideal source through 1.5 kohm, so it sees the tank's loss but not the chain's.

The "rc" figures are from the whole `.ci/run` of commit 1cc561e in a clean clone (core
configuration). The "c" figures are from `signoff sim` of core_range on a scratch copy of
signoff/biops_core.toml with only the parasitics key changed, on the GDS of the same commit.

.. list-table:: core_range in degrees, at least 90
   :header-rows: 1

   * - Corner and LO
     - Capacitance only
     - With resistance
     - Cost of the wiring
   * - tt, 26.5 GHz
     - 129.4
     - 121.7
     - 7.7
   * - tt, 28 GHz
     - 127.1
     - 118.3
     - 8.8
   * - tt, 29.5 GHz
     - 106.6
     - 102.6
     - 4.0
   * - ss_cold, 26.5 GHz
     - 125.3
     - 117.7
     - 7.6
   * - ss_cold, 28 GHz
     - 123.8
     - 114.9
     - 8.9
   * - ss_cold, 29.5 GHz
     - 111.0
     - 102.2
     - 8.8
   * - ff_hot, 26.5 GHz
     - 133.0
     - 124.9
     - 8.1
   * - ff_hot, 28 GHz
     - 127.9
     - 119.6
     - 8.3
   * - ff_hot, 29.5 GHz
     - 92.9
     - 95.6
     - -2.7

The first drawing, with one cut a level on every path, read 132.2 degrees with capacitance only
and -0.5 degrees with resistance at tt and 28 GHz. The redrawn core carries 28 fF on each tank
node against 20 fF in the first drawing, so its code-0 resonance sits lower and its arc at
29.5 GHz is smaller even without resistance. At ff_hot and 29.5 GHz the resistive figure is the
higher one, which we have not looked into.

The whole chain loses about twice as much as the core alone, because its drive into the pair is
weaker and it is more sensitive to the cascode gates and the substrate returns. The wiring
arithmetic and the two paths that mattered most are in layout/wiring.rst, and the search in the
phase range record (attempts 14 to 20).
