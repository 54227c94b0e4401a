CI run time
===========

The whole `.ci/run` must end within 45 minutes on 8 cores. Nearly all of it is ngspice: every
chain bench simulates the whole chain with the drawn core extracted with resistance, one
operating point and one transient per state, and each state costs about 4.5 s of operating point
and 10 s (1 ps step) to 13 s (0.75 ps) per simulated ns. Each attempt below is a whole `.ci/run` in
a clean clone with an empty HOME, or an analysis of one where none could be made.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Commit 1cc561e: operating points through gmin stepping at once (noopiter, itl2=100), and the long decks cut into parts that run side by side.
     - More than 91 minutes, unfinished when recorded; the landing's CI took 5841 s. Parts and the two configurations side by side started more ngspice processes than there were cores.
   * - 2
     - Every chain bench runs through benches/parts.py, which prints each ngspice process's CPU time, and each process waits for one of a machine-wide pool of slots, one per core. Trap at 1 ps where a bench converges there, 0.75 ps elsewhere. code_bits_crossed aimed at the model's tap check (about 3 CPU-minutes) instead of a second whole model bench (50 CPU-minutes). The tank bench, which no row reads, out of the sign-off configuration. The dearest benches first. Against that, the codes bench and the model's chain reference read every code at 6.85 ns instead of 0.85 ns, so that mid codes are settled.
     - RESULT_2
   * - 3
     - A phase DAC whose tree levels 2 to 5 and root switch are two and four times wider, so that vtune recovers faster and the codes could be read at about 4.85 ns (about 45 CPU-minutes less).
     - Not run in CI: the wider tree misses the settle row at ff_hot (2.16 degrees against 2), because its junctions add 1.1 pF to vtune (doc/failures.rst).

Two more savings were weighed and not taken. Reading image rejection at code 31 alone, the code
with the smallest tank swing and so the least limiting, would save about 40 CPU-minutes, but it
drops a state that the bench reads today. A larger step for the codes bench would save about 35
CPU-minutes, but its swing at 1 ps is about 0.1 dB off the half step, at the edge of the 0.1 dB
convergence rule.
