Design failures
===============

Each entry is a failure met while building the chain, with its cause and the fix that is now in the netlists.

Phase range short at the planned phase-shifter current
------------------------------------------------------

With the planned 1.5 mA tail the four arcs of the whole chain reached only 84 to 88 degrees at 28 GHz (schematic, tt, hand runs of the range deck), so the phase circle could not close. The tank itself retuned far more than needed: the transient fit of the tank bench gave f0 from about 36 to 22 GHz over the string span, a capacitance ratio near 2.6 against the 1.65 the plan needs. The loss was elsewhere. A 120 um cascode has about 180 fF on its source, most of it gate-source capacitance, and with 0.75 mA its gm puts the source pole near 20 GHz. At code 0 the cascode is saturated, so the pair current reaches the tank through that pole and lags by about 50 degrees, which eats most of the tank's lead. At the top code the source node is part of the tank and the pole is gone, so the two ends of the arc lose different amounts of phase.

Fix: the tail was raised to 3.5 mA, which moves the pole up in proportion. The arcs grew to 96 degrees at 3.0 mA and 99 degrees at 3.5 mA (tt, 28 GHz), with 94 degrees at ss_cold. A wider cascode only moved the arcs between 26.5 and 29.5 GHz. The stress bench holds the larger tank swing to the 1.32 V limit. The levers are recorded in doc/attempts/phase_range.rst.

Quadrant switching pulled the bias line
---------------------------------------

The first quadrant selector switched each tail in its source. A tail that turned off let its source rise by about 0.3 V, and the gate-source capacitance of the 300 um tail pushed that step into the shared bias line. The line has about 10 pF on it and settles in about 10 ns, so vbn fell by 17 mV over a rotate run and the output swing fell by a third from the first quadrant to the last.

Fix: the hv switch now sits between the pair and its tail, so the tail sources stay on gnd and the gates see only the small drain overlap. The bias line also carries 2 pF of cap_cmim. vbn now stays within 1 mV over the run.

Twice-LO common mode moved I and Q apart
----------------------------------------

The input buffer puts a common-mode signal at twice the LO frequency on the limiter bases. Through about 130 fF of tail drain capacitance it modulated each limiter's tail current, which shifted I and Q in opposite directions by about 0.15 degrees per mV. At 600 mVpp drive this gave 2.6 degrees of quadrature error.

Fix: 70 ohm of rppd between each limiter's emitters and its tail NMOS. The error is now at most 0.5 degrees at every drive, frequency and corner (iq_tb block bench).
