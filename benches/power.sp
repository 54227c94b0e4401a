BIOPS power: code 16, 28 GHz
.include chain.spice
.include quad_pins.spice
.param code=16

* Both string ends come from the 3.3 V rail in the product, so their currents are counted at vddh.

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save lo_src_p lo_src_n vcc vddh i(vcc) i(vddh) i(vrefl) i(vrefh)
tran 1p 0.85n 0 1p
let ref = v(lo_src_p)-v(lo_src_n)
let v_vcc = v(vcc)
let i_vcc = i(vcc)
let v_vddh = v(vddh)
let i_vddh = i(vddh)
let v_vrefl = v(vddh)
let i_vrefl = i(vrefl)
let v_vrefh = v(vddh)
let i_vrefh = i(vrefh)
wrdata power.txt ref v_vcc i_vcc v_vddh i_vddh v_vrefl i_vrefl v_vrefh i_vrefh
.endc
.end
