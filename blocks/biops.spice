* BIOPS: LO quadrature generator and phase rotator
.subckt biops vcc vddh gnd lo_p lo_n ibias vrefl vrefh quad0 quad1 code0 code1 code2 code3 code4 band0 band1 out_p out_n tank_l=200p tank_q=10

* bias reference, 100 uA into the pin sets the tail gate line
* 10u/0.5u: unit of every tail, 10 um of width per 100 uA
XMBIAS ibias ibias gnd gnd sg13_lv_nmos w=10u l=0.5u
* 36u x 36u: 2 pF keeps LO feedthrough and switching steps off the tail gates
XCBIAS ibias gnd cap_cmim w=36u l=36u

* signal chain
xinput vcc gnd ibias lo_p lo_n lo_buf_p lo_buf_n input_buffer
xpoly vcc gnd ibias lo_buf_p lo_buf_n i_p i_n q_p q_n polyphase
xselect vcc gnd ibias i_p i_n q_p q_n quad0 quad1 sel_p sel_n quadrant_select
xcore vcc gnd ibias sel_p sel_n vtune tank_p tank_n out_p out_n gate0 gate1 vbank biops_core
xdac vcc vddh gnd vrefl vrefh code0 code1 code2 code3 code4 vtune phase_dac
xband vcc gnd band0 band1 gate0 gate1 vbank band_driver

* coils, outside the drawn core
xtank_p vcc tank_p coil l={tank_l} q={tank_q}
xtank_n vcc tank_n coil l={tank_l} q={tank_q}
xload_p vcc out_p coil
xload_n vcc out_n coil
.ends biops
