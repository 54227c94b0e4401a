Design failures
===============

Each entry is a failure met while building the chain, with its cause and the fix that is now in the netlists.

Phase range short at the planned phase-shifter current
------------------------------------------------------

With the planned 1.5 mA tail, hand runs of scratch copies of the tank deck gave an output phase range of only 84 to 88 degrees at 28 GHz (schematic, tt), so the phase circle could not close. The tank itself retuned far more than needed: the transient fit of the tank bench gives f0 from about 35 to 23 GHz over the string span, a capacitance ratio of 2.3 to 2.5 against the 1.65 the plan needs (doc/tank.rst). The loss was elsewhere. A 120 um cascode has about 180 fF on its source, most of it gate-source capacitance, and with 0.75 mA its gm puts the source pole near 20 GHz. At code 0 the cascode is saturated, so the pair current reaches the tank through that pole and lags by about 50 degrees, which eats most of the tank's lead. At the top code the source node is part of the tank and the pole is gone, so the two ends of the arc lose different amounts of phase.

Fix: the tail was raised to 3.5 mA, which moves the pole up in proportion. The arcs grew to 96 degrees at 3.0 mA and 99 degrees at 3.5 mA (tt, 28 GHz), with 94 degrees at ss_cold. A wider cascode only moved the arcs between 26.5 and 29.5 GHz. The stress bench holds the larger tank swing to the 1.32 V limit. The levers are recorded in doc/attempts/phase_range.rst.

Quadrant switching pulled the bias line
---------------------------------------

The first quadrant selector switched each tail in its source. A tail that turned off let its source rise by about 0.3 V, and the gate-source capacitance of the 300 um tail pushed that step into the shared bias line. The line has about 10 pF on it and settles in about 10 ns, so vbn fell by 17 mV over a rotate run and the output swing fell by a third from the first quadrant to the last.

Fix: the hv switch now sits between the pair and its tail, so the tail sources stay on gnd and the gates see only the small drain overlap. The bias line also carries 2 pF of cap_cmim. vbn now stays within 1 mV over the run.

Twice-LO common mode moved I and Q apart
----------------------------------------

The input buffer puts a common-mode signal at twice the LO frequency on the limiter bases. Through about 130 fF of tail drain capacitance it modulated each limiter's tail current, which shifted I and Q in opposite directions by about 0.15 degrees per mV. At 600 mVpp drive this gave 2.6 degrees of quadrature error.

Fix: 70 ohm of rppd between each limiter's emitters and its tail NMOS. The error is now at most 0.5 degrees at every drive, frequency and corner (iq_tb block bench).

The first decoder could not drive the tail switches
---------------------------------------------------

The first quadrant decoder was sized for small switch gates, with NOR outputs from series hv PMOS. Each selector tail switch is a 160 um hv NMOS (about 0.4 pF of gate), so the enables took 1.5 ns or more to move, and in the rotate bench the quadrant never changed within its 0.85 ns hold. hv logic at 1.5 V is slow in any case: a stage with a fan-out of three takes about 0.4 ns.

Fix: NAND outputs into 60u/24u inverters, with the complements sized to match. An enable now rises 0.7 ns and falls 1.4 ns after the pin edge, so the rotate bench holds each quadrant for 2.5 ns and measures the last 10 cycles.

The first phase DAC made every chain run ten times slower
--------------------------------------------------------

The first DAC had a full transmission-gate tree, two-stage drivers, a comparator and latch-type run logic, about 240 hv devices. With the LO forcing 1 ps steps, ngspice evaluates every device at every step, and the chain ran at about 25 s per simulated ns against 3 s with an ideal DAC. Its operating point also failed to converge in some code and quadrant sequences ("Transient op failed, timestep too small" on the input buffer's replica).

Fix: a DAC of 121 hv devices. The tree is PMOS only, since an NMOS with its gate at vddh fades toward the top of the 1.68 to 2.58 V string. Each bit has one receiver, one latch shifter and one driver per polarity. The interlock became three devices around the root: a vcc sense, a root switch that opens while vcc is absent, and a pull of vtune to vcc, plus a clamp meant to hold vtune at vcc - Vt while the references are missing (the stress bench shows that the clamp loses to the tree, see signoff/pending). The benches also set itl1=1000 for the operating point, and run with reltol=1e-3 and method=gear: the range deck at tt (8 states of 0.85 ns with their operating points) took 161 s at reltol=1e-4 and 94 s at reltol=1e-3, and its figure moved by 0.07 degrees.

Offsets through the DC-coupled selector stall the phase shifter under mismatch
-----------------------------------------------------------------------------

Open. In the irr run with mismatch (10 fixed-seed samples at tt, 24.25 GHz) the worst image rejection fell to 4.8 to 15.7 dB, against 56 to 61 dB without mismatch. Sample 4 shows the cause. Its operating point matches the nominal one within a few mV everywhere but at the selector output, where sel_p and sel_n sit 160 mV apart (1.345 and 1.184 V). The limiters, the selector and the phase-shifter pair are DC-coupled, so the 10 % area spread of each npn13G2 gives a few mV of offset per stage, and the selector's load gain of about 8 multiplies it. The phase-shifter pair then sits mostly on one side, one tank node swings 16 mV against 70 mV on the other, and the output of the Q quadrants falls to half. A hand run with only the npn13G2 libraries in their mismatch form reproduces it.

The fix is to AC-couple the phase-shifter bases with cap_cmim and bias them from a replica at vcc - 0.25 V through rppd, as the plan asks wherever DC levels would otherwise stack. It changes every figure of the chain, so it is left for the mismatch and corner closure, and the row irr_mismatch stays pending with its figure.
