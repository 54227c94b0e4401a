* Phase DAC alone, string ends and code pins as the chain bench drives them
.param code=0 vhigh=1.2
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}

Vcc vcc 0 {vdd}
Vddh vddh 0 {vddh}
Vrefl refl_src 0 {vdd+0.25}
Rrefl refl_src vrefl 100
Vrefh refh_src 0 {vdd+1.0}
Rrefh refh_src vrefh 100

Vcode0 code0_src 0 {vhigh*bit0}
Rcode0 code0_src code0 200
Vcode1 code1_src 0 {vhigh*bit1}
Rcode1 code1_src code1 200
Vcode2 code2_src 0 {vhigh*bit2}
Rcode2 code2_src code2 200
Vcode3 code3_src 0 {vhigh*bit3}
Rcode3 code3_src code3 200
Vcode4 code4_src 0 {vhigh*bit4}
Rcode4 code4_src code4 200

xdac vcc vddh 0 vrefl vrefh code0 code1 code2 code3 code4 vtune phase_dac

* 1 A small-signal test current for the output impedance, nothing at DC
Itest 0 vtune dc 0 ac 1
