BIOPS midcode: quadrant 0 at code 16, 28 GHz
.include ../benches/chain.spice
.include ../benches/quad_pins.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save lo_src_p lo_src_n out_p out_n vcc xdut.vtune
alterparam code=16
reset

* read over the last 10 cycles before 8.85 ns as in the codes bench, because vtune is
* still recovering from the cascode gates' charge at 0.85 ns
tran 0.75p 8.85n 8.45n 0.75p
let ref = v(lo_src_p)-v(lo_src_n)
let out = v(out_p)-v(out_n)
let tune = v(xdut.vtune)-v(vcc)
wrdata midcode.txt ref out tune
.endc
.end
