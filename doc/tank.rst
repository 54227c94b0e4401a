Tank of the phase-shift stage
=============================

The phase range of BIOPS rests on one figure: how far the cascodes retune the tank between code 0 and code 31. The 22 nm design reached a capacitance ratio of 1.8. Our plan needs 1.65 to cover 26.5 to 29.5 GHz with a loaded Q near 7 (f0 from 24.7 to 31.7 GHz with 200 pH), so we measured it before tuning anything else.

How it is measured
------------------

The tank bench (benches/blocks/tank.sp, run by ``make tank``) drives phase_shifter with output_buffer, the two coils and the 70 fF mixer load from a source that copies the quadrant selector's output: DC at vcc - 0.2 V through the selector's 135 ohm load. vtune is stepped from vcc to vcc + 1.1 V and the LO from 20 to 38 GHz. Each point is a transient from its own operating point, and the tank voltage is compared with the drive over 10 settled cycles by a discrete Fourier sum. For each vtune the complex response is fitted to a parallel resonance with a fixed delay, gain exp(-j w delay) / (1 + j Q (f/f0 - f0/f)), which gives f0 and the loaded Q. The capacitance per side is 1/((2 pi f0)^2 L) with L = 200 pH. The table and plot are from ``make tank`` on the committed netlists (commit 8ca0828), with the drawn core extracted (capacitance only). The drive here is larger than the selector's real one (0.25 V per side through 135 ohm), and vtune comes through no resistance, so code 0 sits about 1 GHz lower than in the model bench, which drives the core from the front end and feeds vtune through the DAC's own output impedance (the datasheet's tank plot, doc/datasheet.rst: f0 from 33.0 to 23.2 GHz and a loaded Q of 4.5 to 7.7).

What we found
-------------

The technique carries over to SG13G2 with room to spare on capacitance. Over the string span (vcc + 0.25 V to vcc + 1.0 V) the tank moves from 31.7 to 32.3 GHz down to 23.2 to 23.5 GHz, a capacitance ratio of 1.86 to 1.90 against the 1.65 needed (table below). The first cut's schematic core reached 2.34 to 2.45. The capacitance per side now runs from 123 to 231 fF at tt, against about 100 to 245 fF on the first cut, so the drawing's fixed capacitance and the later bias changes cost ratio at both ends. Most of the change happens between vtune - vcc = 0.5 and 0.8 V, where the cascode leaves saturation. Above 0.9 V the curve is flat, so the top code is in full triode even with the LO swing on the drain.

The limit is loss and delay, not capacitance. In the transition and beyond, the channel resistance sits in series with the source-side capacitance and the loaded Q falls from about 8 at code 0 to about 4.6. At code 0 the saturated cascode feeds the tank through its own source pole, which costs phase that the top code does not lose (doc/failures.rst). The phase-shifter current was raised to 3.5 mA and later 4.2 mA for that reason, and the string taps are spaced to follow the steep part of the curve.

.. image:: tank.png

.. include:: tank_table.rst
