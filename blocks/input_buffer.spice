* LO input buffer: terminated, lightly degenerated npn13G2 pair with emitter followers
.subckt input_buffer vcc gnd vbn lo_p lo_n out_p out_n

* input coupling and termination
* 1 pF: 6 ohm at 24 GHz, small against the 50 ohm termination
XCin_p lo_p base_p cap_cmim w=25.8u l=25.8u
XCin_n lo_n base_n cap_cmim w=25.8u l=25.8u
* 50 ohm each, 6 um wide so the fixed head resistance stays small
XRterm_p base_p tap gnd rppd w=6u l=0.886u
XRterm_n base_n tap gnd rppd w=6u l=0.886u
* 300 ohm, carries base current only
XRtap tap bias gnd rppd w=1u l=0.89u

* base bias replica
* 150 ohm at 0.2 mA: bases 30 mV under vcc, which leaves tail headroom at ss_cold
XRrep vcc bias gnd rppd w=2u l=0.887u
* Nx=1 diode keeps the replica NMOS drain below 1.32 V
XQrep bias bias rep_e gnd npn13G2 Nx=1
* 0.2 mA
XMrep rep_e vbn gnd gnd sg13_lv_nmos w=20u l=0.5u ng=2

* input pair
* Nx=4: lowest rb and re for gain, 0.5 mA per Nx at full drive
XQin_p col_n base_p emit_p gnd npn13G2 Nx=4
XQin_n col_p base_n emit_n gnd npn13G2 Nx=4
* 25 ohm each: light degeneration, soft clipping at 600 mVpp keeps H3 below 8 %
XRemit_p emit_p tail gnd rppd w=10u l=0.693u
XRemit_n emit_n tail gnd rppd w=10u l=0.693u
* 50 ohm hides the tail NMOS drain capacitance from the 2f ripple on the emitters
XRtail tail tail_d gnd rppd w=4u l=0.501u
* 2 mA
XMtail tail_d vbn gnd gnd sg13_lv_nmos w=200u l=0.5u ng=20
* 95 ohm: 2 mA x 95 ohm clips the output near 300 mVpp, the most the followers carry
XRload_p vcc col_p gnd rppd w=3u l=0.829u
XRload_n vcc col_n gnd rppd w=3u l=0.829u

* emitter followers
* Nx=4: low output impedance, peaks stay below 1.2 mA per Nx
XQfol_p vcc col_p out_p gnd npn13G2 Nx=4
XQfol_n vcc col_n out_n gnd npn13G2 Nx=4
* 60 ohm in series with each current source. Without it the NMOS drain
* capacitance (about 100 fF) takes half of the follower current at 28 GHz.
XRfol_p out_p fol_p gnd rppd w=4u l=0.655u
XRfol_n out_n fol_n gnd rppd w=4u l=0.655u
* 2.4 mA each
XMfol_p fol_p vbn gnd gnd sg13_lv_nmos w=240u l=0.5u ng=24
XMfol_n fol_n vbn gnd gnd sg13_lv_nmos w=240u l=0.5u ng=24

* estimated wire load
cwire_base_p base_p gnd 3f
cwire_base_n base_n gnd 3f
cwire_col_p col_p gnd 3f
cwire_col_n col_n gnd 3f
cwire_out_p out_p gnd 5f
cwire_out_n out_n gnd 5f

.ends input_buffer
