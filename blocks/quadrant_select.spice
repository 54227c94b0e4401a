* Quadrant selector: four npn pairs on I, Q, -I, -Q into one load, one tail on
.subckt quadrant_select vcc gnd vbn i_p i_n q_p q_n quad0 quad1 out_p out_n

* quadrant decoder
xdecode vcc gnd quad0 quad1 en0 en1 en2 en3 enb0 enb1 enb2 enb3 quadrant_decoder

* selector pairs, inversions by crossed inputs
* Nx=4: rb times Cje nearly area-neutral, so the 10 % area spread moves little phase
XQ0P out_n i_p emit0 gnd npn13G2 Nx=4
XQ0N out_p i_n emit0 gnd npn13G2 Nx=4
XQ1P out_n q_p emit1 gnd npn13G2 Nx=4
XQ1N out_p q_n emit1 gnd npn13G2 Nx=4
XQ2P out_n i_n emit2 gnd npn13G2 Nx=4
XQ2N out_p i_p emit2 gnd npn13G2 Nx=4
XQ3P out_n q_n emit3 gnd npn13G2 Nx=4
XQ3N out_p q_p emit3 gnd npn13G2 Nx=4

* shared load
* 2u x 1u rppd: about 135 ohm, output DC at vcc - 0.2 V for the phase-shifter bases
XR1 vcc out_p gnd rppd w=2u l=1u
XR2 vcc out_n gnd rppd w=2u l=1u

* tails, gates held on vbn and sources on gnd, so switching a quadrant couples nothing into the bias line
* 300u/0.5u: 3 mA
XMT0 mid0 vbn gnd gnd sg13_lv_nmos w=300u l=0.5u ng=30
XMT1 mid1 vbn gnd gnd sg13_lv_nmos w=300u l=0.5u ng=30
XMT2 mid2 vbn gnd gnd sg13_lv_nmos w=300u l=0.5u ng=30
XMT3 mid3 vbn gnd gnd sg13_lv_nmos w=300u l=0.5u ng=30

* tail switches between pair and tail
* hv 160u/0.45u: about 20 ohm with vcc on the gate, 60 mV at 3 mA
XMS0 emit0 en0 mid0 gnd sg13_hv_nmos w=160u l=0.45u ng=16
XMS1 emit1 en1 mid1 gnd sg13_hv_nmos w=160u l=0.45u ng=16
XMS2 emit2 en2 mid2 gnd sg13_hv_nmos w=160u l=0.45u ng=16
XMS3 emit3 en3 mid3 gnd sg13_hv_nmos w=160u l=0.45u ng=16

* estimated wire loads
cwire_out_p out_p gnd 8f
cwire_out_n out_n gnd 8f
.ends quadrant_select
