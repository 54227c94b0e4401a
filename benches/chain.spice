* Whole chain with its bench sources
.include ../blocks/biops.spice
.include ../blocks/biops_core.spice

* LO, code and quadrant
.param flo_ghz=28 flo={flo_ghz*1e9} drive=0.4 code=0 quad=0

* pin levels, moved only by the crossings runs
.param vhigh=1.2 ibias_ua=100

* string ends and vcc pulled apart, and the tank coils, also moved only by the crossings runs
.param ref_offset_mv=0 vcc_offset_mv=0 tank_l_ph=200 tank_q=10
.param vcc_level={vdd+vcc_offset_mv*1e-3} refl_level={vdd+0.25+ref_offset_mv*1e-3} refh_level={vdd+1.0+ref_offset_mv*1e-3}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}
.param qbit0={quad-2*floor(quad/2)} qbit1={floor(quad/2)-2*floor(quad/4)}

.include channel_map.spice

* state step, off unless band_to is set
.param band_to=-1 band_at=1n band_final={band_to < 0 ? state : band_to}
.param fsbit0={band_final-2*floor(band_final/2)} fsbit1={floor(band_final/2)-2*floor(band_final/4)}

* code step, off unless step_to is set
.param step_to=-1 step_at=1n final={step_to < 0 ? code : step_to}
.param fbit0={final-2*floor(final/2)} fbit1={floor(final/2)-2*floor(final/4)} fbit2={floor(final/4)-2*floor(final/8)}
.param fbit3={floor(final/8)-2*floor(final/16)} fbit4={floor(final/16)-2*floor(final/32)}

* supply ramps, off unless a start level is set to 0
.param ramp=20n up_vcc=1n up_vddh=1n up_refl=1n up_refh=1n
.param from_vcc=1 from_vddh=1 from_refl=1 from_refh=1

* supplies
Vcc vcc 0 pwl(0 {vcc_level*from_vcc} {up_vcc} {vcc_level*from_vcc} {up_vcc+ramp} {vcc_level})
Vddh vddh 0 pwl(0 {vddh*from_vddh} {up_vddh} {vddh*from_vddh} {up_vddh+ramp} {vddh})

* LO from 2 x 50 ohm, drive is the differential Vpp at matched pins
Vlo_p lo_src_p 0 sin(0 {drive/2} {flo} 0 0 0)
Vlo_n lo_src_n 0 sin(0 {drive/2} {flo} 0 0 180)
Rlo_p lo_src_p lo_p 50
Rlo_n lo_src_n lo_n 50

* bias current and string ends
Ibias 0 ibias {ibias_ua*1u}
Rbias ibias 0 1meg
Vrefl refl_src 0 pwl(0 {refl_level*from_refl} {up_refl} {refl_level*from_refl} {up_refl+ramp} {refl_level})
Rrefl refl_src vrefl 100
Vrefh refh_src 0 pwl(0 {refh_level*from_refh} {up_refh} {refh_level*from_refh} {up_refh+ramp} {refh_level})
Rrefh refh_src vrefh 100

* code pins, 1.2 V CMOS with 50 ps edges through 200 ohm
Vcode0 code0_src 0 pwl(0 {vhigh*bit0} {step_at} {vhigh*bit0} {step_at+50p} {vhigh*fbit0})
Rcode0 code0_src code0 200
Vcode1 code1_src 0 pwl(0 {vhigh*bit1} {step_at} {vhigh*bit1} {step_at+50p} {vhigh*fbit1})
Rcode1 code1_src code1 200
Vcode2 code2_src 0 pwl(0 {vhigh*bit2} {step_at} {vhigh*bit2} {step_at+50p} {vhigh*fbit2})
Rcode2 code2_src code2 200
Vcode3 code3_src 0 pwl(0 {vhigh*bit3} {step_at} {vhigh*bit3} {step_at+50p} {vhigh*fbit3})
Rcode3 code3_src code3 200
Vcode4 code4_src 0 pwl(0 {vhigh*bit4} {step_at} {vhigh*bit4} {step_at+50p} {vhigh*fbit4})
Rcode4 code4_src code4 200

* band pins, as the code pins
Vband0 band0_src 0 pwl(0 {vhigh*sbit0} {band_at} {vhigh*sbit0} {band_at+50p} {vhigh*fsbit0})
Rband0 band0_src band0 200
Vband1 band1_src 0 pwl(0 {vhigh*sbit1} {band_at} {vhigh*sbit1} {band_at+50p} {vhigh*fsbit1})
Rband1 band1_src band1 200

* chain and mixer load
xdut vcc vddh 0 lo_p lo_n ibias vrefl vrefh quad0 quad1 code0 code1 code2 code3 code4 band0 band1 out_p out_n biops tank_l={tank_l_ph*1e-12} tank_q={tank_q}
Cload_p out_p 0 70f
Cload_n out_n 0 70f
