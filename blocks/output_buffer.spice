* Limiting output buffer with a fixed second resonance
.subckt output_buffer vcc gnd vbn in_p in_n out_p out_n

* base coupling from the tank
* Bases on the tank at vcc swing against collectors at vcc, which put the base-collector
* junction 0.56 V forward at mid codes. The bases now sit 0.25 V lower.
* 150 fF: five times the buffer input, top plate on the tank
XCC1 in_p base_p cap_cmim w=10u l=10u
XCC2 in_n base_n cap_cmim w=10u l=10u
* 3 kohm each: through the coupling cap a lower value loads the tank and costs Q
XRB1 base_p bias gnd rppd w=0.5u l=5.65u
XRB2 base_n bias gnd rppd w=0.5u l=5.65u

* base bias
* 2.5 kohm at 0.1 mA: vcc - 0.25 V
XRrep vcc bias gnd rppd w=0.5u l=4.57u
* 2 kohm more keeps the replica NMOS drain under 1.32 V at 1.575 V vcc
XRdrop bias rep_d gnd rppd w=0.5u l=3.62u
XMrep rep_d vbn gnd gnd sg13_lv_nmos w=10u l=0.5u

* limiting pair
* Nx=2: 0.8 mA per side. At higher current density the pair limits softer: on the first
* extracted core 2.4 mA put 3.6 dB between the swings of code 17 and code 31 at ss_cold
* against 2.7 dB at 1.4 mA.
XQ1 out_n base_p emit gnd npn13G2 Nx=2
XQ2 out_p base_n emit gnd npn13G2 Nx=2

* tail
* 160u/0.5u: 1.6 mA, for 300 mVpp at code 31 and 29.5 GHz with a 200 mVpp LO at ff_hot. More
* current limits softer and spreads the swing over the codes toward 3 dB.
XMT emit vbn gnd gnd sg13_lv_nmos w=160u l=0.5u ng=16

* fixed tank capacitance with 70 fF mixer load and 200 pH coil
* 8u x 6u: about 75 fF per side, with the 70 fF load sets the fixed second resonance in the band
XC1 out_p gnd cap_cmim w=8u l=6u
XC2 out_n gnd cap_cmim w=8u l=6u

* de-Q for the 24.25 to 29.5 GHz band
* 1u x 0.5u rppd to vcc: about 130 ohm, keeps the swing spread over codes under 3 dB
XR1 vcc out_p gnd rppd w=1u l=0.5u
XR2 vcc out_n gnd rppd w=1u l=0.5u

.ends output_buffer
