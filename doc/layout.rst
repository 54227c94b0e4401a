The drawn core with and without wiring resistance
=================================================

The core (phase_shifter with output_buffer) is drawn by layout/biops_core.py and extracted by
Magic. Both sign-off configurations extract it with resistance (parasitics "rc"). The table gives
the core's own row, core_range, for the same GDS extracted both ways, so the difference is what
the wiring costs. These comparisons were made with the core's earlier bench, which drove it by a
0.25 V sine per side through 135 ohm (703 mVpp at its input) and tuned it by an ideal source
through 1.5 kohm, so it saw the tank's loss but not the chain's, and read about 13 degrees more arc
than the chain's drive gives.

The "rc" figures are from the whole `.ci/run` of commit 1cc561e in a clean clone (core
configuration). The "c" figures are from `signoff sim` of core_range on a scratch copy of
signoff/biops_core.toml with only the parasitics key changed, on the GDS of the same commit.

.. list-table:: core_range in degrees with the earlier drive, at least 90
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

The core's own row now drives the core as the chain does: a stand-in of the selector output (its
rppd load, wire and idle collectors, fed with the selected pair's current so that the core input
carries the chain's 192 to 249 mVpp) and the phase DAC itself on vtune, read at 2 ns (trap at
0.75 ps). With resistance extracted it reads the figures below in the whole `.ci/run` named in the
README. The 29.5 GHz point is short, like the chain's phase_range there, and stands as its own row
core_range_top on the pending list until the tank is given a capacitor bank.

.. list-table:: core_range and core_range_top in degrees with the chain's drive, at least 90
   :header-rows: 1

   * - Corner
     - 26.5 GHz
     - 28 GHz
     - 29.5 GHz
   * - tt
     - 95.76
     - 97.56
     - 89.96
   * - ss_cold
     - 93.43
     - 94.50
     - 87.42
   * - ff_hot
     - 96.63
     - 98.54
     - 89.90
