* Quadrant pins held at the quad parameter
Vquad0 quad0_src 0 {vhigh*qbit0}
Rquad0 quad0_src quad0 200
Vquad1 quad1_src 0 {vhigh*qbit1}
Rquad1 quad1_src quad1 200
