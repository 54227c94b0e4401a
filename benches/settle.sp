BIOPS settle: full-scale code steps at 28 GHz, final phase from a static run
.include chain.spice
.include quad_pins.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save lo_src_p lo_src_n out_p out_n code4

* 0 to 31 and back, step at 0.5 ns, read at 10.5 ns
alterparam code=0
alterparam step_to=31
alterparam step_at=0.5n
reset
tran 1p 10.8n 0 1p
let ref = v(lo_src_p)-v(lo_src_n)
let out = v(out_p)-v(out_n)
wrdata settle_up.txt ref out code4

alterparam code=31
alterparam step_to=0
reset
tran 1p 10.8n 0 1p
let ref = v(lo_src_p)-v(lo_src_n)
let out = v(out_p)-v(out_n)
wrdata settle_down.txt ref out code4

* final codes held from the start
alterparam step_to=-1
alterparam code=31
reset
tran 1p 0.85n 0 1p
let ref = v(lo_src_p)-v(lo_src_n)
let out = v(out_p)-v(out_n)
wrdata settle_up_final.txt ref out

alterparam code=0
reset
tran 1p 0.85n 0 1p
let ref = v(lo_src_p)-v(lo_src_n)
let out = v(out_p)-v(out_n)
wrdata settle_down_final.txt ref out
.endc
.end
