Output swing at the band edges with the weakest LO
=================================================

The own row edge_swing asks for at least 300 mVpp at codes 0, 8, 16, 24 and 31 at 24.25 and
29.5 GHz with a 200 mVpp LO. The sign-off run of commit f3fc7bf read 298.0 / 279.9 / 283.2 mVpp
at 24.25 GHz and 292.7 / 238.5 / 311.4 mVpp at 29.5 GHz (tt / ss_cold / ff_hot). The weakest case
is code 31 at 29.5 GHz and ss_cold: that code's tank resonates near 24 GHz in the top state, so
the buffer sees its smallest input there and does not limit.

Each attempt changed the output buffer in the extracted netlist of the core of commit e4eb149
(a device parameter edited in a scratch copy, the drawing not redrawn) and ran the chain at
ss_cold in quadrant 0, each state 0.85 ns from its operating point (scratch decks through
benches/parts.py, outside CI; not kept). The spread is over codes 0, 4, 8, 12, 14, 16, 18, 20,
24, 28 and 31 at 28 GHz with a 400 mVpp LO, where the specification's swing_flatness row allows
3 dB; the range is codes 0 and 31 at 29.5 GHz with a 400 mVpp LO.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Code 31, 29.5 GHz, 200 mVpp (mVpp)
     - Spread at 28 GHz (dB)
     - Range at 29.5 GHz (deg)
     - Result
   * - none
     - As committed: buffer tail 1.4 mA, pair Nx = 2, de-Q rppd 1u x 0.5u
     - 237
     - 2.36
     - 93.22
     - Short by 63 mVpp.
   * - 1
     - Buffer tail 1.8 mA, then 2.0 mA (tail fingers widened)
     - 285, then 305
     - 2.72, then 2.91
     - 92.66, then 91.78
     - 2.0 mA reaches 300 mVpp here, but the pair limits more softly at the higher current
       density: the spread comes within 0.09 dB of the specification's 3 dB, and the pair's
       larger diffusion capacitance on the tank takes 1.4 deg of the top state's range. Not taken.
   * - 2
     - De-Q rppd 1u x 0.62u (24% more resistance) at 1.4 mA
     - 249
     - 2.38
     - 92.67
     - Short by 51 mVpp.
   * - 3
     - Pair Nx = 3 with the tail at 2.1 mA, the current density of today's pair
     - 313
     - 3.22
     - 69.59
     - The larger pair's input capacitance pulls the top state's tank below 29.5 GHz, and the
       spread misses the specification's row.

The band-edge swing trades against swing_flatness and the top state's range, both rows of the
specification, and no attempt met it without taking one of them to its edge. It stays unmet,
printed with its best figure from the sign-off run.
