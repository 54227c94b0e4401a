* Two-stage RC polyphase filter with I and Q limiters
.subckt polyphase vcc gnd vbn in_p in_n i_p i_n q_p q_n

* Q-side input at the input common mode
* 2 kohm each: DC path for the Q branches, negligible load on the followers
XRmid_p in_p mid gnd rppd w=0.5u l=3.62u
XRmid_n in_n mid gnd rppd w=0.5u l=3.62u

* stage 1, 29 GHz (91 ohm, 60 fF)
* Only the I inputs are driven, so this stage is an RC-CR pair: the I/Q phase
* is set by symmetry and RC only moves the amplitude, which the limiters remove.
* 60 fF: about 65 ohm seen by each follower at 29.5 GHz
XR1_ip in_p a_ip gnd rppd w=4u l=1.14u
XC1_ip a_ip mid cap_cmim w=6.32u l=6.32u
XR1_qp mid a_qp gnd rppd w=4u l=1.14u
XC1_qp a_qp in_n cap_cmim w=6.32u l=6.32u
XR1_in in_n a_in gnd rppd w=4u l=1.14u
XC1_in a_in mid cap_cmim w=6.32u l=6.32u
XR1_qn mid a_qn gnd rppd w=4u l=1.14u
XC1_qn a_qn in_p cap_cmim w=6.32u l=6.32u

* stage 2, 25.5 GHz (39 ohm, 160 fF)
* 160 fF: four times the 36 to 39 fF limiter input
XR2_ip a_ip b_ip gnd rppd w=6u l=0.632u
XC2_ip b_ip a_qp cap_cmim w=10.33u l=10.33u
XR2_qp a_qp b_qp gnd rppd w=6u l=0.632u
XC2_qp b_qp a_in cap_cmim w=10.33u l=10.33u
XR2_in a_in b_in gnd rppd w=6u l=0.632u
XC2_in b_in a_qn cap_cmim w=10.33u l=10.33u
XR2_qn a_qn b_qn gnd rppd w=6u l=0.632u
XC2_qn b_qn a_ip cap_cmim w=10.33u l=10.33u

* coupling to the limiter bases
* 250 fF: 87 % of the signal reaches the base, 65 ps with the bias resistor
XCc_ip base_ip b_ip cap_cmim w=12.91u l=12.91u
XCc_in base_in b_in cap_cmim w=12.91u l=12.91u
XCc_qp base_qp b_qp cap_cmim w=12.91u l=12.91u
XCc_qn base_qn b_qn cap_cmim w=12.91u l=12.91u
* 220 ohm: equal on all four phases, so it costs gain but no phase
XRb_ip base_ip bias gnd rppd w=1u l=0.58u
XRb_in base_in bias gnd rppd w=1u l=0.58u
XRb_qp base_qp bias gnd rppd w=1u l=0.58u
XRb_qn base_qn bias gnd rppd w=1u l=0.58u

* limiter bias replica
* 250 ohm at 0.2 mA: bases 50 mV under vcc, which leaves room for the tail resistors
XRrep vcc bias gnd rppd w=1u l=0.696u
* Nx=1 diode keeps the replica NMOS drain below 1.32 V
XQrep bias bias rep_e gnd npn13G2 Nx=1
* 0.2 mA
XMrep rep_e vbn gnd gnd sg13_lv_nmos w=20u l=0.5u ng=2

* I limiter
* Nx=4: 0.36 mA per Nx at rest, below 0.6 mA per Nx at full drive
XQi_p i_n base_ip tail_i gnd npn13G2 Nx=4
XQi_n i_p base_in tail_i gnd npn13G2 Nx=4
* 70 ohm keeps the NMOS drain capacitance off the emitters. Common-mode 2f
* from the buffer would otherwise modulate the tail current and shift I and Q
* in opposite directions, about 0.15 degree per mV at the bases.
XRti tail_i tail_id gnd rppd w=4u l=0.809u
* 2.9 mA, so the block stays at 6.0 mA with the replica
XMi tail_id vbn gnd gnd sg13_lv_nmos w=290u l=0.5u ng=29
* 138 ohm: output level 0.2 V under vcc for the selector tails
XRi_p vcc i_p gnd rppd w=4u l=1.857u
XRi_n vcc i_n gnd rppd w=4u l=1.857u

* Q limiter, same as I
XQq_p q_n base_qp tail_q gnd npn13G2 Nx=4
XQq_n q_p base_qn tail_q gnd npn13G2 Nx=4
XRtq tail_q tail_qd gnd rppd w=4u l=0.809u
XMq tail_qd vbn gnd gnd sg13_lv_nmos w=290u l=0.5u ng=29
XRq_p vcc q_p gnd rppd w=4u l=1.857u
XRq_n vcc q_n gnd rppd w=4u l=1.857u

* estimated wire load
cwire_a_ip a_ip gnd 3f
cwire_a_qp a_qp gnd 3f
cwire_a_in a_in gnd 3f
cwire_a_qn a_qn gnd 3f
cwire_b_ip b_ip gnd 3f
cwire_b_qp b_qp gnd 3f
cwire_b_in b_in gnd 3f
cwire_b_qn b_qn gnd 3f
cwire_base_ip base_ip gnd 2f
cwire_base_in base_in gnd 2f
cwire_base_qp base_qp gnd 2f
cwire_base_qn base_qn gnd 2f
cwire_i_p i_p gnd 5f
cwire_i_n i_n gnd 5f
cwire_q_p q_p gnd 5f
cwire_q_n q_n gnd 5f

.ends polyphase
