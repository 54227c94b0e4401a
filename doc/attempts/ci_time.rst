CI run time
===========

The whole `.ci/run` must end within 40 minutes on 8 cores (the specification aims at 30), and well
inside the landing's 120 minutes on the slowest machine here, which takes about twice the CPU time
of the fastest. The limit was 60 minutes before the design review of the landed bank, and 45 before
the tank bank. Nearly all of it is ngspice: every
chain bench simulates the whole chain with the drawn core extracted with resistance, one
operating point and one transient per state, and each state costs about 4.5 s of operating point
and 10 s (1 ps step) to 13 s (0.75 ps) per simulated ns. Each attempt below is a whole `.ci/run` in
a clean clone with an empty HOME.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Commit 1cc561e: operating points through gmin stepping at once (noopiter, itl2=100), and the long decks cut into parts that run side by side.
     - More than 91 minutes, unfinished when recorded; the landing's CI took 5841 s. Parts and the two configurations side by side started more ngspice processes than there were cores.
   * - 2
     - Commit 791cebf. Every chain bench runs through benches/parts.py, which prints each ngspice process's CPU time, and each process waits for one of a machine-wide pool of slots, one per core. Trap at 1 ps where a bench converges there, 0.75 ps elsewhere. code_bits_crossed aimed at the model's tap check (about 3 CPU-minutes) instead of a second whole model bench (about 50 CPU-minutes). The tank bench, which no row reads, out of the sign-off configuration. Against that, the codes bench and the model's chain reference read every code at 6.85 ns instead of 0.85 ns, so that mid codes are settled.
     - 60.3 minutes and 398 CPU-minutes (make bench-time), with the codes bench at 150 CPU-minutes. The run failed on a parsing fault of the new tap check. signoff starts the model bench late, and its chain reference in four decks left most cores idle for its last 10 minutes.
   * - 3
     - Commit b59acf9 (the benches of 6603de1): as attempt 2, with the model bench's block runs in eight decks and the chain reference first.
     - 68.8 minutes (4137 s for `make test`) and 504 CPU-minutes, green, both configurations SIGNOFF OPEN. Every state cost about a third more CPU than in attempt 2 (the codes bench 207 CPU-minutes against 150), with eight ngspice processes on the cores throughout. Sign-off starts the runs in the order of the rows that read them, so the model bench started 46 minutes in, and its chain reference waited another 13 minutes for slots: it ended the run with the fault q_crossed behind it.
   * - 4
     - Commit b0ed9c1. Every part runs with the KLU solver, and a state whose log shows a failure under it runs again with the sparse solver (benches/parts.py; the model bench's block runs likewise). The model bench, irr_drive and every rerun take freed slots before other benches.
     - 53.1 minutes (3184 s for `make test`) and 400 CPU-minutes, green, both configurations SIGNOFF OPEN. The codes bench took 154 CPU-minutes against 207, the model bench 40.5 against 59.1 and started 40 minutes in. 181 of the 789 states of the parts failed under KLU and ran again with the sparse solver. The figures agree with those of attempt 2 to the digits that the README prints, except irr_drive at 24.25 GHz (47.2 against 47.3 dB) and hv_stress at ff_hot (3.582 against 3.583 V).
   * - 5
     - Commit f3fc7bf, the tank bank: the overlap rows (12 range runs), the lowest state's code sweep at 24.25 GHz (32 states of 6.85 ns), the edges bench, the stress bench in every tank state with state steps, and the fault band_bit_stuck on the range bench.
     - About 100 minutes (span 1:39:38) and 593.5 CPU-minutes (make bench-time), red on lv_stress and npn_bc_forward. The codes bench took 199.5 CPU-minutes, range 80.0, irr 68.8, stress 63.3, model 59.3. A scratch codes run of ours shared the cores for the first 30 minutes.
   * - 6
     - Commit 3c35cd6: the codes bench at a 1 ps trap step instead of 0.75 ps (its half-step check below), and the stress bench's supply ramps at a 0.1 ns largest step.
     - 71.2 minutes (4269 s for `make test`, span 1:10:51) and 474.1 CPU-minutes, green, the chain configuration SIGNOFF OPEN on edge_swing alone and the core's SIGNOFF PASS; nothing else ran on the machine. The codes bench took 148.8 CPU-minutes against 199.5, range 65.5, irr 63.3, stress 55.9, model 43.7, settle 24.7 and band_bit_stuck 19.8. Still over the limit.
   * - 7
     - Commit 2eb73c5, since reverted. In the sign-off run of commit 24792da (146.5 minutes, 1053 CPU-minutes on a machine about half as fast as that of attempt 6) KLU's own operating point failed on 226 of the 1031 states of the parts, each after every fallback (dynamic gmin, true gmin, source stepping, transient operating point), and the failed attempts and the whole sparse reruns took 416 of the 1053 CPU-minutes. So every state's operating point was first found alone with the sparse solver and written with wrnodev, and the state then ran under KLU from those nodesets with Newton first (noopiter=0), one deck a state with its alterparam values as .param lines, parsed once; the model bench's block runs likewise.
     - Red, 127.5 minutes for the whole `.ci/run` on the machine of the 24792da run, nothing else running. Two faults of the change: the wrnodev files were named like the stress and quiet benches' data files, which their measurement read (header must begin with 'time'), so lv_stress, hv_stress, npn_bc_forward and quiet gave no value; and with a deck a state, a short run took its slots one by one among hundreds of waiting processes, and two irr runs and one range run were stopped at their 30 minute time-out. Every figure that was read agreed with the 24792da run within 0.001 (phase_monotonic 0.6321 against 0.6324 deg), the stress and quiet figures read again from the run's own files without the wrnodev files equalled it, and no state ran again with the sparse solver. The CPU time fell only 8.5% (963.6 against 1053 CPU-minutes, summed from the parts' lines): codes 279.9 against 327.2, model 78.4 against 97.9, settle 51.8 against 63.8, but stress rose to 143.4 from 124.3 and the faults and core_range rose too. The sparse operating point of every state (about 10 s of CPU with its parse on this machine) costs about what the failed KLU attempts and reruns cost, except on the 6.85 ns states. With no time left for a second whole run, the change was reverted.
   * - 8
     - Commit 4ab77da. A state's first KLU run tries dynamic gmin stepping alone (set dyngmin, no source stepping and no transient operating point, KLU's pivot threshold at 1e-5), since in the 24792da run no later fallback found an operating point after it failed and together they took three times as long. A state that fails there has its operating point found by the sparse solver and written as nodesets, and runs again under KLU from them in a deck of its own; only a state that fails that way too would run whole with the sparse solver (benches/parts.py, and the model bench's block runs). The model bench's chain reference is the codes deck at tt through benches/parts.py --share, which copies the codes bench's files of the same inputs instead of simulating its 32 states of 6.85 ns again. The lowest state's code sweep rows stand first of the project's own rows, so its run starts at about 66 minutes instead of last, and range runs in 4 parts and edges in 2, which spreads the fault band_bit_stuck (run after every row) over the cores.
     - Green, 103.7 minutes for the whole `.ci/run` (6213 s for `make test`, span 1:43:08) and 787.6 CPU-minutes, on the same kind of machine as the 24792da run (parts that failed on no state took within about 15% of the CPU time of their counterparts there, either way) with nothing else running: the chain configuration SIGNOFF OPEN on edge_swing alone and the core's SIGNOFF PASS. 198 of the 1141 states of the parts failed under KLU, each recovered from its nodesets, and none ran with the sparse solver. The codes bench took 262.1 CPU-minutes against 327.2, the model bench 14.5 against 97.9 (it took the codes bench's files), irr 110.2 against 147.1, range 122.2 against 146.7, stress 105.1 against 124.3 and settle 49.5 against 63.8. Every one of the 140 figures of the chain configuration agreed with the 24792da run within 0.0023 (irr_drive, 53.519 against 53.517 dB at 29.5 GHz), and the model row read 1.5257 deg against 1.5256. Inside the landing's limit on this machine, still over 40 minutes. The longest runs of quiet (18:46) and range (19:40) stood over half their 30-minute limits, since a run's parts wait for slots inside its limit.

A phase DAC whose tree levels 2 to 5 and root switch are two and four times wider would let the
codes be read at about 4.85 ns, about 45 CPU-minutes less. It was not run in CI, because the wider
tree misses the settle row at ff_hot (2.16 degrees against 2): its junctions add 1.1 pF to vtune
(doc/failures.rst).

Taking freed slots dearest first (the timepoints of a waiting deck) would start the long parts
before the short ones. It was started as a whole run after attempt 8 and stopped within two minutes,
before any figure, because a cheap run whose processes wait behind dearer ones could wait past its
bench's time-out. The slots are still taken in no order.

Reading image rejection at code 31 alone, the code with the smallest tank swing and so the least
limiting, would save about 40 CPU-minutes, but it drops a state that the bench reads today, and it
was not taken. A larger step for the codes bench was weighed before the bank and not taken, since
its swing at 1 ps was about 0.1 dB off the half step. On the design with the bank (the netlists of
commit e4eb149, tt, 28 GHz, all 32 codes, scratch runs of the codes deck through benches/parts.py)
1 ps against 0.5 ps moved the largest step by 0.14 deg (5.420 against 5.562), the smallest by
0.03 deg (0.949 against 0.918), the lowest swing by 0.04 dB (442.6 against 444.6 mVpp) and the
spread by 0.05 dB (2.116 against 2.064), within the convergence record's rules, so the codes bench
now runs at 1 ps. At 24.25 GHz in the lowest state (tt), 0.5 ps against the 1 ps of the sign-off
run of commit 3c35cd6, with that run's own netlists and header, moved the largest step by 0.07 deg
(7.089 against 7.023), the smallest by 0.01 deg (0.370 against 0.380), the lowest swing by 0.03 dB
(329.6 against 330.6 mVpp) and the spread by 0.01 dB (0.706 against 0.720).

The KLU solver (``.options klu``) runs the transient of a chain state in about 64% of the time of
the default sparse solver (5.4 s against 8.5 s for 0.6 ns of code 16, tt, 0.75 ps, in a scratch
folder), with the same waveform within 2 uV. Its operating point is not robust on the extracted
chain: its first gmin step finds the matrix singular at internal nodes of the rppd resistors and
the PSP devices and at some circuit nodes, and 5 to 7 of the 32 codes at tt fail after every fallback (gmin stepping,
source stepping, transient operating point), at codes that change from run to run. rshunt of
1e10 or 1e12 ohm gave 5 failures in 32, and pivrel 1e-2 or gmin 1e-11 gave 10. On the design with
the bank the failures follow the state: the same part deck failed on the same two of its ten states
in two runs, and each of them failed again when run alone. rshunt of 1e8 ohm let every one of 20
such states converge under KLU, but moved the range at 29.5 GHz by 0.29 deg and the swing by 0.5%
(ff_hot, scratch runs), since it loads every node with 10 nS; it was not taken. The solver cannot be
changed between the operating point and the transient of one run, so benches/parts.py reran a
failed state with the sparse solver (attempts 4 to 7). On the codes bench at tt this gave the same
figures within 0.0002 deg and 0.0002 dB, for 2737 CPU-seconds against 3723 in attempt 3; the model
bench at tt gave the same largest error (1.547 deg) for 2927 CPU-seconds against 3546.

Which states fail is chaotic. The same deck fails on the same states, but another extraction of the
same drawing (whose wire pieces are named and ordered differently) or another pivot threshold fails
on others. In scratch runs on the netlists of the 24792da run, KLU's pivot threshold at 1e-5 let 5
of 5 failing states (range and codes, tt) find their operating point, and a signoff sim of the codes
bench at tt on a fresh extraction left 4 of 32 codes failing at 28 GHz and 3 of 32 at 24.25 GHz,
where the 24792da run had 9 and 7. In the logs of the 24792da run, dynamic gmin stepping failed under KLU on
263 states, and true gmin stepping, source stepping and the transient operating point rescued none
of them, while together they took about three times as long as the failed stepping (about 4700
iterations against about 1200 in scratch runs), so attempt 8 stops there.

One transient that steps through the codes, each read just before the next step, would pay the
6.85 ns settling from the operating point once instead of per code. It was tried on single states
in a scratch folder and not taken. The code lines of the phase DAC switch 1 to 4 ns after a code pin
moves (the slow pre-drivers make every tree switch close before its partner opens), and vtune then
needs several ns more: stepping from code 6 to 7 at 6.85 ns (tt), vtune fell 110 mV in the next
3 ns, then rose to 2.069 V at 14 ns, above the settled level of code 8 (2.034 V), and was still at
2.054 V at 16 ns. A code read in such a sweep would need longer than a code read from its own
operating point.
