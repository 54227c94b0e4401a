* Band driver: receivers for the band pins and the bias of the bank's switch nodes
.subckt band_driver vcc gnd band0 band1 gate0 gate1 vbank

* receivers and drivers
* 4u/2u receivers as on the code pins: the PMOS sits under threshold with a 1.08 V high
* at 1.575 V vcc. 6u/3u drivers: one switch gate and its wiring, under 0.1 pF.
XI0P bandb0 band0 vcc vcc sg13_hv_pmos w=4u l=0.5u
XI0N bandb0 band0 gnd gnd sg13_hv_nmos w=2u l=0.6u
XD0P gate0 bandb0 vcc vcc sg13_hv_pmos w=6u l=0.5u
XD0N gate0 bandb0 gnd gnd sg13_hv_nmos w=3u l=0.6u
XI1P bandb1 band1 vcc vcc sg13_hv_pmos w=4u l=0.5u
XI1N bandb1 band1 gnd gnd sg13_hv_nmos w=2u l=0.6u
XD1P gate1 bandb1 vcc vcc sg13_hv_pmos w=6u l=0.5u
XD1N gate1 bandb1 gnd gnd sg13_hv_nmos w=3u l=0.6u

* switch node bias
* 20 kohm over 5 kohm: vbank at vcc / 5, 0.3 V, so the switch gate-source stays at
* 1.26 V at 1.575 V vcc. 60 uA.
XRU vcc vbank gnd rppd w=0.5u l=36u
XRD vbank gnd gnd rppd w=0.5u l=9u
* 5u x 5u: holds vbank against the common-mode kick of a gate edge
XCV vbank gnd cap_cmim w=5u l=5u

* estimated wire loads, about 50 um to the core on Metal3
cwire_gate0 gate0 gnd 5f
cwire_gate1 gate1 gnd 5f
cwire_vbank vbank gnd 5f

.ends band_driver
