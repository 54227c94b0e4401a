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

The table is from ``make settled`` on commit e4eb149. The worst difference at codes 8, 16 and 24 is
0.23 degrees, so the reading holds. The column at 0.85 ns shows how far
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
     - 253.19
     - 253.31
     - 253.35
     - +0.04
     - +0.05
     - -0.02
     - -0.017
   * - tt
     - 8
     - 272.81
     - 273.39
     - 273.45
     - +0.07
     - +0.06
     - +0.37
     - -0.020
   * - tt
     - 16
     - 303.08
     - 304.50
     - 304.73
     - +0.23
     - +0.24
     - +0.71
     - -0.023
   * - tt
     - 24
     - 329.19
     - 329.84
     - 329.97
     - +0.13
     - +0.14
     - +0.36
     - -0.022
   * - tt
     - 31
     - 353.45
     - 353.47
     - 353.49
     - +0.02
     - +0.02
     - +0.01
     - -0.014
   * - ss_cold
     - 0
     - 286.30
     - 286.18
     - 286.23
     - +0.04
     - +0.05
     - -0.03
     - -0.018
   * - ss_cold
     - 8
     - 295.59
     - 295.69
     - 295.72
     - +0.03
     - +0.03
     - +0.14
     - -0.019
   * - ss_cold
     - 16
     - 321.54
     - 322.48
     - 322.67
     - +0.19
     - +0.20
     - +0.61
     - -0.021
   * - ss_cold
     - 24
     - 352.00
     - 352.95
     - 353.15
     - +0.20
     - +0.22
     - +0.54
     - -0.024
   * - ss_cold
     - 31
     - 25.30
     - 25.31
     - 25.33
     - +0.02
     - +0.02
     - +0.00
     - -0.014
   * - ff_hot
     - 0
     - 221.48
     - 221.63
     - 221.66
     - +0.03
     - +0.04
     - -0.00
     - -0.015
   * - ff_hot
     - 8
     - 255.47
     - 256.74
     - 256.88
     - +0.14
     - +0.14
     - +0.52
     - -0.018
   * - ff_hot
     - 16
     - 285.55
     - 286.64
     - 286.80
     - +0.15
     - +0.17
     - +0.43
     - -0.021
   * - ff_hot
     - 24
     - 305.61
     - 305.84
     - 305.89
     - +0.05
     - +0.07
     - +0.15
     - -0.016
   * - ff_hot
     - 31
     - 321.25
     - 321.26
     - 321.28
     - +0.01
     - +0.02
     - +0.01
     - -0.012
