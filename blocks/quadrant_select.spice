* Quadrant selector: four npn pairs on I, Q, -I, -Q into one load, one tail on
.subckt quadrant_select vcc gnd vbn i_p i_n q_p q_n quad0 quad1 out_p out_n

* quadrant decoder
xdecode vcc gnd quad0 quad1 en0 en1 en2 en3 enb0 enb1 enb2 enb3 quadrant_decoder

* input coupling from the limiters
* The limiters are DC-coupled and carry only about 100 mVpp at 200 mVpp drive, so a 3 sigma
* Vbe offset gives 70 mV at their outputs and parks the selected pair on one side, whose
* input capacitance then differs side to side. 400 fF: eight times two pair inputs.
XCC_ip i_p bi_p cap_cmim w=16.33u l=16.33u
XCC_in i_n bi_n cap_cmim w=16.33u l=16.33u
XCC_qp q_p bq_p cap_cmim w=16.33u l=16.33u
XCC_qn q_n bq_n cap_cmim w=16.33u l=16.33u
* 2 kohm each: light against the 138 ohm limiter load
XRB_ip bi_p bias gnd rppd w=0.5u l=3.62u
XRB_in bi_n bias gnd rppd w=0.5u l=3.62u
XRB_qp bq_p bias gnd rppd w=0.5u l=3.62u
XRB_qn bq_n bias gnd rppd w=0.5u l=3.62u

* base bias, replica of the limiter load level
* 2 kohm at 0.1 mA: vcc - 0.2 V
XRrep vcc bias gnd rppd w=0.5u l=3.62u
* 2 kohm more keeps the replica NMOS drain under 1.32 V at 1.575 V vcc
XRdrop bias rep_d gnd rppd w=0.5u l=3.62u
XMrep rep_d vbn gnd gnd sg13_lv_nmos w=10u l=0.5u

* selector pairs, inversions by crossed inputs
* Nx=4: rb times Cje nearly area-neutral, so the 10 % area spread moves little phase
XQ0P out_n bi_p emit0 gnd npn13G2 Nx=4
XQ0N out_p bi_n emit0 gnd npn13G2 Nx=4
XQ1P out_n bq_p emit1 gnd npn13G2 Nx=4
XQ1N out_p bq_n emit1 gnd npn13G2 Nx=4
XQ2P out_n bi_n emit2 gnd npn13G2 Nx=4
XQ2N out_p bi_p emit2 gnd npn13G2 Nx=4
XQ3P out_n bq_n emit3 gnd npn13G2 Nx=4
XQ3N out_p bq_p emit3 gnd npn13G2 Nx=4

* shared load
* 2u x 1u rppd: about 135 ohm, output DC at vcc - 0.2 V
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

* emitter bleeds
* An off pair's emitter floats, charges to the LO peaks and rose above the collector at
* ss_cold (Vce -0.145 V). 0.15u/0.5u on vbn sinks about 1.4 uA (0.7 uA at ss_cold) and holds
* it a Vbe under the bases. The off pairs then leak about -60 dB of the signal: the two
* adjacent ones cancel and the opposite one lowers every quadrant's swing alike.
XMB0 emit0 vbn gnd gnd sg13_lv_nmos w=0.15u l=0.5u
XMB1 emit1 vbn gnd gnd sg13_lv_nmos w=0.15u l=0.5u
XMB2 emit2 vbn gnd gnd sg13_lv_nmos w=0.15u l=0.5u
XMB3 emit3 vbn gnd gnd sg13_lv_nmos w=0.15u l=0.5u

* estimated wire loads
cwire_out_p out_p gnd 8f
cwire_out_n out_n gnd 8f
cwire_bi_p bi_p gnd 3f
cwire_bi_n bi_n gnd 3f
cwire_bq_p bq_p gnd 3f
cwire_bq_n bq_n gnd 3f
.ends quadrant_select
