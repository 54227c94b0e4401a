* Input buffer, polyphase filter and quadrant selector driving the core, vtune from a source
.param flo_ghz=28 flo={flo_ghz*1e9} drive=0.4 quad=0 vhigh=1.2
.param vtune=1.75 rtune=5k ctune=200f
.param qbit0={quad-2*floor(quad/2)} qbit1={floor(quad/2)-2*floor(quad/4)}

Vcc vcc 0 {vdd}

* LO from 2 x 50 ohm
Vlo_p lo_src_p 0 sin(0 {drive/2} {flo} 0 0 0)
Vlo_n lo_src_n 0 sin(0 {drive/2} {flo} 0 0 180)
Rlo_p lo_src_p lo_p 50
Rlo_n lo_src_n lo_n 50

* bias as in the top level
Ibias 0 ibias 100u
Rbias ibias 0 1meg
XMBIAS ibias ibias 0 0 sg13_lv_nmos w=10u l=0.5u
XCBIAS ibias 0 cap_cmim w=36u l=36u

Vquad0 quad0_src 0 {vhigh*qbit0}
Rquad0 quad0_src quad0 200
Vquad1 quad1_src 0 {vhigh*qbit1}
Rquad1 quad1_src quad1 200

* the DAC's output at the code: its tap, output resistance and output capacitance
Vtune tune_src 0 {vtune}
Rtune tune_src vtune {rtune}
Ctune vtune 0 {ctune}

xinput vcc 0 ibias lo_p lo_n lo_buf_p lo_buf_n input_buffer
xpoly vcc 0 ibias lo_buf_p lo_buf_n i_p i_n q_p q_n polyphase
xselect vcc 0 ibias i_p i_n q_p q_n quad0 quad1 sel_p sel_n quadrant_select
xcore vcc 0 ibias sel_p sel_n vtune tank_p tank_n out_p out_n gate0 gate1 vbank biops_core

* band pins low: the top tank state, which the channel map picks at 28 GHz
Vband0 band0 0 0
Vband1 band1 0 0
xband vcc 0 band0 band1 gate0 gate1 vbank band_driver

xtank_p vcc tank_p coil
xtank_n vcc tank_n coil
xload_p vcc out_p coil
xload_n vcc out_n coil
Cload_p out_p 0 70f
Cload_n out_n 0 70f
