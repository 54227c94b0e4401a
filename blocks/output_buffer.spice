* Limiting output buffer with a fixed second resonance
.subckt output_buffer vcc gnd vbn in_p in_n out_p out_n

* limiting pair, bases on the phase-shifter tank at vcc
* Nx=2: 1.5 mA per side, limits from about 0.1 V per side
XQ1 out_n in_p emit gnd npn13G2 Nx=2
XQ2 out_p in_n emit gnd npn13G2 Nx=2

* tail
* 300u/0.5u: 3 mA, 0.9 to 1.4 Vpp differential at 28 GHz over the codes
XMT emit vbn gnd gnd sg13_lv_nmos w=300u l=0.5u ng=30

* fixed tank capacitance with 70 fF mixer load and 200 pH coil
* 8u x 6u: about 75 fF per side, with the 70 fF load sets the fixed second resonance in the band
XC1 out_p gnd cap_cmim w=8u l=6u
XC2 out_n gnd cap_cmim w=8u l=6u

* de-Q for the 24.25 to 29.5 GHz band
* 1u x 0.5u rppd to vcc: about 130 ohm, keeps the swing spread over codes under 3 dB
XR1 vcc out_p gnd rppd w=1u l=0.5u
XR2 vcc out_n gnd rppd w=1u l=0.5u

* estimated wire loads
cwire_out_p out_p gnd 5f
cwire_out_n out_n gnd 5f
.ends output_buffer
