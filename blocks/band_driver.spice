* Band driver: receivers for the band pins and the bias of the bank's switch nodes
.subckt band_driver vcc gnd band0 band1 gate0 gate1 vbank

* receivers and drivers
* 4u/2u receivers as on the code pins: the PMOS sits under threshold with a 1.08 V high
* at 1.575 V vcc. 6u/3u drivers: one switch gate and its wiring, under 0.1 pF.
XI0P bandb0 band0 vcc vcc sg13_hv_pmos w=4u l=0.5u
XI0N bandb0 band0 gnd gnd sg13_hv_nmos w=2u l=0.6u
XD0P drive0 bandb0 vcc vcc sg13_hv_pmos w=6u l=0.5u
XD0N drive0 bandb0 gnd gnd sg13_hv_nmos w=3u l=0.6u
XI1P bandb1 band1 vcc vcc sg13_hv_pmos w=4u l=0.5u
XI1N bandb1 band1 gnd gnd sg13_hv_nmos w=2u l=0.6u
XD1P drive1 bandb1 vcc vcc sg13_hv_pmos w=6u l=0.5u
XD1N drive1 bandb1 gnd gnd sg13_hv_nmos w=3u l=0.6u
* 0.5u x 56u, about 31 kohm: the receiver's slow edge couples through the driver's Miller
* capacitance and lifted the switch gate 100 mV over vcc when a band pin fell; with 20 fF of
* gate this filters the lift to about 20 mV (ff_hot) and lets the gate follow its switch nodes
* at the LO. The gate falls from 90 to 10 % in about 2 ns, well inside the 10 ns of the
* state-step row.
XG0 drive0 gate0 gnd rppd w=0.5u l=56u
XG1 drive1 gate1 gnd rppd w=0.5u l=56u

* switch node bias
* 19.4 kohm over 5.6 kohm: vbank at 0.225 vcc, 0.34 V, so the switch gate-source stays at
* 1.22 V at 1.575 V vcc, and 1.27 V with the on switch's own ripple and the gate's lift on a
* state step (stress bench). vcc / 5 read 1.30 V static and 1.31 V on the step; vcc / 4
* cost 0.9 deg of range in state 1 at ss_cold through the switch's lower gate drive. 60 uA.
XRU vcc vbank gnd rppd w=0.5u l=34.875u
XRD vbank gnd gnd rppd w=0.5u l=10.125u
* 5u x 5u: holds vbank against the common-mode kick of a gate edge
XCV vbank gnd cap_cmim w=5u l=5u

* estimated wire loads, about 50 um to the core on Metal3
cwire_gate0 gate0 gnd 5f
cwire_gate1 gate1 gnd 5f
cwire_vbank vbank gnd 5f

.ends band_driver
