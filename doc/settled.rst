Settled code readings
=====================

As the tank swing builds after the operating point, the cascode gates take charge from vtune,
and the phase DAC gives it back through its output resistance over several ns. No DC current
leaves the DAC in steady state, so vtune returns to its operating-point value and the lag settles.
The codes bench and the model's chain reference therefore read the last 10 LO cycles before
6.85 ns. Here codes 0, 8, 16, 24 and 31 of quadrant 0 run 20.85 ns at 28 GHz (benches/blocks/settled.sp,
the drawn core extracted with resistance, the other blocks schematic), and the lag read over the
same window 10 ns later is compared with the reading. Codes 8, 16 and 24 must agree within
0.3 degrees at every corner.

The table is from ``make settled`` on commit 2c63532. The worst difference at codes 8, 16 and 24 is
0.25 degrees, so the reading holds. The column at 0.85 ns shows how far
the earlier reading time was from the settled lag.

.. list-table:: Lag in degrees behind the LO, 28 GHz
   :header-rows: 1

   * - Corner
     - Code
     - At 0.85 ns
     - At 6.85 ns
     - At 16.85 ns
     - Difference
     - To the end of the run
     - vtune moves (mV)
     - Swing moves (dB)
   * - tt
     - 0
     - 270.45
     - 270.50
     - 270.54
     - +0.04
     - +0.05
     - -0.08
     - -0.016
   * - tt
     - 8
     - 289.08
     - 289.52
     - 289.60
     - +0.08
     - +0.09
     - +0.30
     - -0.018
   * - tt
     - 16
     - 323.50
     - 324.80
     - 325.05
     - +0.25
     - +0.27
     - +0.63
     - -0.023
   * - tt
     - 24
     - 351.07
     - 351.32
     - 351.39
     - +0.07
     - +0.08
     - +0.21
     - -0.019
   * - tt
     - 31
     - 5.96
     - 5.97
     - 5.98
     - +0.01
     - +0.01
     - +0.00
     - -0.013
   * - ss_cold
     - 0
     - 304.31
     - 304.38
     - 304.43
     - +0.04
     - +0.06
     - -0.09
     - -0.016
   * - ss_cold
     - 8
     - 311.70
     - 311.76
     - 311.80
     - +0.03
     - +0.04
     - +0.03
     - -0.017
   * - ss_cold
     - 16
     - 336.59
     - 337.43
     - 337.63
     - +0.20
     - +0.22
     - +0.50
     - -0.018
   * - ss_cold
     - 24
     - 12.13
     - 12.74
     - 12.90
     - +0.16
     - +0.18
     - +0.37
     - -0.024
   * - ss_cold
     - 31
     - 36.98
     - 36.99
     - 37.00
     - +0.01
     - +0.01
     - +0.00
     - -0.014
   * - ff_hot
     - 0
     - 237.85
     - 237.87
     - 237.90
     - +0.03
     - +0.04
     - -0.05
     - -0.015
   * - ff_hot
     - 8
     - 276.90
     - 278.25
     - 278.44
     - +0.20
     - +0.21
     - +0.55
     - -0.018
   * - ff_hot
     - 16
     - 311.00
     - 311.58
     - 311.69
     - +0.11
     - +0.12
     - +0.30
     - -0.019
   * - ff_hot
     - 24
     - 325.97
     - 326.03
     - 326.06
     - +0.02
     - +0.03
     - +0.08
     - -0.013
   * - ff_hot
     - 31
     - 334.23
     - 334.23
     - 334.24
     - +0.01
     - +0.01
     - +0.01
     - -0.012
