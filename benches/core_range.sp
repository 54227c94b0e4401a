BIOPS core range: phase-shift stage with output buffer at the two string ends
.include ../blocks/biops_core.spice
.include ../blocks/phase_dac.spice
.include ../blocks/band_driver.spice

.param flo_ghz=28 flo={flo_ghz*1e9} code=0
.include channel_map.spice
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}

* selector drive level
* The pair current is set so that the core input carries the chain's swing, read from the
* range bench with xdut.sel_p and xdut.sel_n saved (mean of codes 0 and 31, alike in every quadrant):
*
*   corner     26.5 GHz   28 GHz   29.5 GHz
*   tt         249        229      210        mVpp
*   ss_cold    230        212      195        mVpp
*   ff_hot     248        228      209        mVpp
*
* Our drive stays within 1.5 mV of these. The input buffer and polyphase filter lose gain with
* frequency and at ss_cold, which a current into the selector's own load cannot follow, so the
* current falls 2.87 % per GHz and each corner has its own level, picked by its vdd.
* The chain's third harmonic there (-34 to -44 dBc) is left out, because at -33 dBc it moved
* the arc by 0.06 deg.
.param sel_ma={vdd < 1.46 ? 0.908 : (vdd > 1.54 ? 0.942 : 0.964)}
.param isel={sel_ma*1m*(1-0.0287*(flo_ghz-28))}

* supplies and tail bias
Vcc vcc 0 {vdd}
* DAC level shifters and drivers
Vddh vddh 0 {vddh}
* tail gate line, as the chain's bias pin
Ibias 0 vbn 100u
xbias vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u

* selector stand-in: shared load, wire and the collectors of its four pairs
XRsel_p vcc in_p 0 rppd w=2u l=1u
XRsel_n vcc in_n 0 rppd w=2u l=1u
Csel_p in_p 0 8f
Csel_n in_n 0 8f
* selector base level, so the idle collectors carry their junction capacitance at the chain's bias
Vsel_base sel_base 0 {vdd-0.2}
XQsel_p0 in_p sel_base sel_base 0 npn13G2 Nx=4
XQsel_p1 in_p sel_base sel_base 0 npn13G2 Nx=4
XQsel_p2 in_p sel_base sel_base 0 npn13G2 Nx=4
XQsel_p3 in_p sel_base sel_base 0 npn13G2 Nx=4
XQsel_n0 in_n sel_base sel_base 0 npn13G2 Nx=4
XQsel_n1 in_n sel_base sel_base 0 npn13G2 Nx=4
XQsel_n2 in_n sel_base sel_base 0 npn13G2 Nx=4
XQsel_n3 in_n sel_base sel_base 0 npn13G2 Nx=4
* the selected pair as its collector currents: half the 3 mA tail each, with the LO on top
Isel_p in_p 0 sin(1.5m {isel} {flo} 0 0 0)
Isel_n in_n 0 sin(1.5m {isel} {flo} 0 0 180)

* phase DAC on vtune
* The real DAC sets the output resistance and capacitance that vtune sees in the chain.
* string ends through 100 ohm, as the chain bench drives them
Vrefl refl_src 0 {vdd+0.25}
Rrefl refl_src vrefl 100
Vrefh refh_src 0 {vdd+1.0}
Rrefh refh_src vrefh 100
* code pins, 1.2 V CMOS through 200 ohm, all low for code 0 and all high for code 31
Vcode0 code0_src 0 {1.2*bit0}
Rcode0 code0_src code0 200
Vcode1 code1_src 0 {1.2*bit1}
Rcode1 code1_src code1 200
Vcode2 code2_src 0 {1.2*bit2}
Rcode2 code2_src code2 200
Vcode3 code3_src 0 {1.2*bit3}
Rcode3 code3_src code3 200
Vcode4 code4_src 0 {1.2*bit4}
Rcode4 code4_src code4 200
xdac vcc vddh 0 vrefl vrefh code0 code1 code2 code3 code4 vtune phase_dac

* band pins as the chain drives them, the tank state from the channel map
Vband0 band0_src 0 {1.2*sbit0}
Rband0 band0_src band0 200
Vband1 band1_src 0 {1.2*sbit1}
Rband1 band1_src band1 200
xband vcc 0 band0 band1 gate0 gate1 vbank band_driver

* core, coils and mixer load
xcore vcc 0 vbn in_p in_n vtune tank_p tank_n out_p out_n gate0 gate1 vbank biops_core
xtank_p vcc tank_p coil
xtank_n vcc tank_n coil
xload_p vcc out_p coil
xload_n vcc out_n coil
Cload_p out_p 0 70f
Cload_n out_n 0 70f

* The arc still creeps down for some ns after the LO starts, although vtune stays within 0.5 mV
* at both string ends. Read at 2 ns, every corner and frequency stands within 0.2 deg of the
* reading 10 ns later (0.26 deg at 1.5 ns).
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save in_p in_n out_p out_n
alterparam code=0
reset
tran 0.75p 2n 0 0.75p
let ref = v(in_p)-v(in_n)
let out = v(out_p)-v(out_n)
wrdata core_low.txt ref out
alterparam code=31
reset
tran 0.75p 2n 0 0.75p
let ref = v(in_p)-v(in_n)
let out = v(out_p)-v(out_n)
wrdata core_high.txt ref out
.endc
.end
