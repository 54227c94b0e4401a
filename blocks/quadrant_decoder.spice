* Quadrant decoder: one-hot enables for the selector tail switches
.subckt quadrant_decoder vcc gnd quad0 quad1 en0 en1 en2 en3 enb0 enb1 enb2 enb3

* The pins also drive PMOS gates directly. With a 1.08 V high against a 1.575 V vcc
* those PMOS sit under threshold and leak a few uA in all.

* complements
* 40u/20u: each complement carries two NAND inputs, about 0.2 pF
XI0P quad0b quad0 vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4
XI0N quad0b quad0 gnd gnd sg13_hv_nmos w=20u l=0.6u ng=2
XI1P quad1b quad1 vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4
XI1N quad1b quad1 gnd gnd sg13_hv_nmos w=20u l=0.6u ng=2

* enb, low for the selected quadrant
* NAND2 24u/32u: drives one output inverter, about 0.4 pF
XB0PA enb0 quad1b vcc vcc sg13_hv_pmos w=24u l=0.5u ng=3
XB0PB enb0 quad0b vcc vcc sg13_hv_pmos w=24u l=0.5u ng=3
XB0NA enb0 quad0b nb0 gnd sg13_hv_nmos w=32u l=0.6u ng=4
XB0NB nb0 quad1b gnd gnd sg13_hv_nmos w=32u l=0.6u ng=4
XB1PA enb1 quad1b vcc vcc sg13_hv_pmos w=24u l=0.5u ng=3
XB1PB enb1 quad0 vcc vcc sg13_hv_pmos w=24u l=0.5u ng=3
XB1NA enb1 quad0 nb1 gnd sg13_hv_nmos w=32u l=0.6u ng=4
XB1NB nb1 quad1b gnd gnd sg13_hv_nmos w=32u l=0.6u ng=4
XB2PA enb2 quad1 vcc vcc sg13_hv_pmos w=24u l=0.5u ng=3
XB2PB enb2 quad0b vcc vcc sg13_hv_pmos w=24u l=0.5u ng=3
XB2NA enb2 quad0b nb2 gnd sg13_hv_nmos w=32u l=0.6u ng=4
XB2NB nb2 quad1 gnd gnd sg13_hv_nmos w=32u l=0.6u ng=4
XB3PA enb3 quad1 vcc vcc sg13_hv_pmos w=24u l=0.5u ng=3
XB3PB enb3 quad0 vcc vcc sg13_hv_pmos w=24u l=0.5u ng=3
XB3NA enb3 quad0 nb3 gnd sg13_hv_nmos w=32u l=0.6u ng=4
XB3NB nb3 quad1 gnd gnd sg13_hv_nmos w=32u l=0.6u ng=4

* en, high for the selected quadrant
* 60u/24u: one 160u/0.45u switch gate, about 0.4 pF
XE0P en0 enb0 vcc vcc sg13_hv_pmos w=60u l=0.5u ng=6
XE0N en0 enb0 gnd gnd sg13_hv_nmos w=24u l=0.6u ng=3
XE1P en1 enb1 vcc vcc sg13_hv_pmos w=60u l=0.5u ng=6
XE1N en1 enb1 gnd gnd sg13_hv_nmos w=24u l=0.6u ng=3
XE2P en2 enb2 vcc vcc sg13_hv_pmos w=60u l=0.5u ng=6
XE2N en2 enb2 gnd gnd sg13_hv_nmos w=24u l=0.6u ng=3
XE3P en3 enb3 vcc vcc sg13_hv_pmos w=60u l=0.5u ng=6
XE3N en3 enb3 gnd gnd sg13_hv_nmos w=24u l=0.6u ng=3

.ends quadrant_decoder
