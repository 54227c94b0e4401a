BIOPS settle: full-scale code steps, a quadrant step and a tank state step at 28 GHz, final phase from a static run
.include chain.spice

* quadrant pins, stepped from quad to quad_to at step_at unless quad_to is -1
.param quad_to=-1 quad_final={quad_to < 0 ? quad : quad_to}
.param qfbit0={quad_final-2*floor(quad_final/2)} qfbit1={floor(quad_final/2)-2*floor(quad_final/4)}
Vquad0 quad0_src 0 pwl(0 {vhigh*qbit0} {step_at} {vhigh*qbit0} {step_at+50p} {vhigh*qfbit0})
Rquad0 quad0_src quad0 200
Vquad1 quad1_src 0 pwl(0 {vhigh*qbit1} {step_at} {vhigh*qbit1} {step_at+50p} {vhigh*qfbit1})
Rquad1 quad1_src quad1 200

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save lo_src_p lo_src_n out_p out_n code4 quad0 quad1 band0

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

* quadrant 0 to 2 at code 16
alterparam step_to=-1
alterparam code=16
alterparam quad=0
alterparam quad_to=2
reset
tran 1p 10.8n 0 1p
let ref = v(lo_src_p)-v(lo_src_n)
let out = v(out_p)-v(out_n)
wrdata settle_quadrant.txt ref out quad0 quad1

* tank state 1 to 0 at code 16 in quadrant 2, which ends where the quadrant step ends
alterparam quad_to=-1
alterparam quad=2
alterparam band=1
alterparam band_to=0
alterparam band_at=0.5n
reset
tran 1p 10.8n 0 1p
let ref = v(lo_src_p)-v(lo_src_n)
let out = v(out_p)-v(out_n)
wrdata settle_band.txt ref out band0
alterparam band=-1
alterparam band_to=-1

* final states held from the start
alterparam quad=0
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

* At code 16 the static lag still drifts by about 2 deg over the first 10 ns of LO (vtune sits
* mid-string and moves 4 mV), so this final state runs as long as its step and is read at the same time.
alterparam code=16
alterparam quad=2
reset
tran 1p 10.8n 0 1p
let ref = v(lo_src_p)-v(lo_src_n)
let out = v(out_p)-v(out_n)
wrdata settle_quadrant_final.txt ref out
.endc
.end
