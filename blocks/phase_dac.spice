* BIOPS phase DAC, rhigh tap string and hv transmission-gate tree onto the cascode gates
.subckt phase_dac vcc vddh gnd vrefl vrefh code0 code1 code2 code3 code4 vtune

* hv devices that can see the whole vddh rail (3.465 V at ff_hot) gate to source,
* 0.165 V over the 3.3 V rating. Nothing else exceeds 3.3 V.
*   XI*, XS*, XB*, XC*   code receivers, level shifters and bit drivers
*   XG*, XE*, XR*        enable gating and run logic
*   XMC3 XMC4 XMC5       comparator mirror and leaker
*   XT*                  tree gates at vddh or gnd while the string is still at gnd

* tap string
* 20u x 2.2u: 158 ohm per segment, 4.9 kohm and 0.15 mA over the 0.75 V span.
* The segments are equal for now. Each has its own instance so that the taps can be
* moved one at a time when the phase law is linearised.
XRS01 vrefl tap01 gnd rhigh w=20u l=2.2u
XRS02 tap01 tap02 gnd rhigh w=20u l=2.2u
XRS03 tap02 tap03 gnd rhigh w=20u l=2.2u
XRS04 tap03 tap04 gnd rhigh w=20u l=2.2u
XRS05 tap04 tap05 gnd rhigh w=20u l=2.2u
XRS06 tap05 tap06 gnd rhigh w=20u l=2.2u
XRS07 tap06 tap07 gnd rhigh w=20u l=2.2u
XRS08 tap07 tap08 gnd rhigh w=20u l=2.2u
XRS09 tap08 tap09 gnd rhigh w=20u l=2.2u
XRS10 tap09 tap10 gnd rhigh w=20u l=2.2u
XRS11 tap10 tap11 gnd rhigh w=20u l=2.2u
XRS12 tap11 tap12 gnd rhigh w=20u l=2.2u
XRS13 tap12 tap13 gnd rhigh w=20u l=2.2u
XRS14 tap13 tap14 gnd rhigh w=20u l=2.2u
XRS15 tap14 tap15 gnd rhigh w=20u l=2.2u
XRS16 tap15 tap16 gnd rhigh w=20u l=2.2u
XRS17 tap16 tap17 gnd rhigh w=20u l=2.2u
XRS18 tap17 tap18 gnd rhigh w=20u l=2.2u
XRS19 tap18 tap19 gnd rhigh w=20u l=2.2u
XRS20 tap19 tap20 gnd rhigh w=20u l=2.2u
XRS21 tap20 tap21 gnd rhigh w=20u l=2.2u
XRS22 tap21 tap22 gnd rhigh w=20u l=2.2u
XRS23 tap22 tap23 gnd rhigh w=20u l=2.2u
XRS24 tap23 tap24 gnd rhigh w=20u l=2.2u
XRS25 tap24 tap25 gnd rhigh w=20u l=2.2u
XRS26 tap25 tap26 gnd rhigh w=20u l=2.2u
XRS27 tap26 tap27 gnd rhigh w=20u l=2.2u
XRS28 tap27 tap28 gnd rhigh w=20u l=2.2u
XRS29 tap28 tap29 gnd rhigh w=20u l=2.2u
XRS30 tap29 tap30 gnd rhigh w=20u l=2.2u
XRS31 tap30 vrefh gnd rhigh w=20u l=2.2u

* tree well, the higher of vcc and vrefh
* 1u: only the well junction leakage and the well charge on a ramp
XMW1 vwell vrefh vcc vwell sg13_hv_pmos w=10u l=0.5u
XMW2 vwell vcc vrefh vwell sg13_hv_pmos w=10u l=0.5u

* bit 0: receiver, shifter to vddh, drivers
* 1u/0.5u receiver PMOS: under 0.1 uA when a 1.08 V high meets a 1.575 V vcc
XI0P codeb0 code0 vcc vcc sg13_hv_pmos w=1u l=0.5u
XI0N codeb0 code0 gnd gnd sg13_hv_nmos w=1u l=0.6u
* 12u pull-downs against 1u/0.5u cross-coupled loads: flips at ss_cold with 1.08 V in
XS0NA sq0b code0 sa0 gnd sg13_hv_nmos w=12u l=0.6u
XS0NB sq0 codeb0 sb0 gnd sg13_hv_nmos w=12u l=0.6u
* en in series: the shifter holds its state while the tree is open, so code changes
* cannot swing the bit lines while the string is still at gnd
XS0EA sa0 en gnd gnd sg13_hv_nmos w=8u l=0.6u
XS0EB sb0 en gnd gnd sg13_hv_nmos w=8u l=0.6u
* NMOS keepers hold the low side at gnd while its input device turns off, so the
* gate charge of that device cannot pull the node below gnd
XS0KA sq0b sq0 gnd gnd sg13_hv_nmos w=2u l=0.6u
XS0KB sq0 sq0b gnd gnd sg13_hv_nmos w=2u l=0.6u
XS0PA sq0b sq0 vddh vddh sg13_hv_pmos w=1u l=0.5u
XS0PB sq0 sq0b vddh vddh sg13_hv_pmos w=1u l=0.5u
* 16u final drivers: a level-1 line carries about 1 pF of TG gates
XB0P1 bm0 sq0 vddh vddh sg13_hv_pmos w=3u l=0.5u
XB0N1 bm0 sq0 gnd gnd sg13_hv_nmos w=4u l=0.6u
XB0P2 bit0 bm0 vddh vddh sg13_hv_pmos w=48u l=0.5u ng=6
XB0N2 bit0 bm0 gnd gnd sg13_hv_nmos w=24u l=0.6u ng=3
XC0P1 cm0 sq0b vddh vddh sg13_hv_pmos w=3u l=0.5u
XC0N1 cm0 sq0b gnd gnd sg13_hv_nmos w=4u l=0.6u
XC0P2 bit0b cm0 vddh vddh sg13_hv_pmos w=48u l=0.5u ng=6
XC0N2 bit0b cm0 gnd gnd sg13_hv_nmos w=24u l=0.6u ng=3

* bit 1: receiver, shifter to vddh, drivers
XI1P codeb1 code1 vcc vcc sg13_hv_pmos w=1u l=0.5u
XI1N codeb1 code1 gnd gnd sg13_hv_nmos w=1u l=0.6u
XS1NA sq1b code1 sa1 gnd sg13_hv_nmos w=12u l=0.6u
XS1NB sq1 codeb1 sb1 gnd sg13_hv_nmos w=12u l=0.6u
XS1EA sa1 en gnd gnd sg13_hv_nmos w=8u l=0.6u
XS1EB sb1 en gnd gnd sg13_hv_nmos w=8u l=0.6u
XS1KA sq1b sq1 gnd gnd sg13_hv_nmos w=2u l=0.6u
XS1KB sq1 sq1b gnd gnd sg13_hv_nmos w=2u l=0.6u
XS1PA sq1b sq1 vddh vddh sg13_hv_pmos w=1u l=0.5u
XS1PB sq1 sq1b vddh vddh sg13_hv_pmos w=1u l=0.5u
XB1P1 bm1 sq1 vddh vddh sg13_hv_pmos w=1.5u l=0.5u
XB1N1 bm1 sq1 gnd gnd sg13_hv_nmos w=2u l=0.6u
XB1P2 bit1 bm1 vddh vddh sg13_hv_pmos w=24u l=0.5u ng=3
XB1N2 bit1 bm1 gnd gnd sg13_hv_nmos w=12u l=0.6u ng=2
XC1P1 cm1 sq1b vddh vddh sg13_hv_pmos w=1.5u l=0.5u
XC1N1 cm1 sq1b gnd gnd sg13_hv_nmos w=2u l=0.6u
XC1P2 bit1b cm1 vddh vddh sg13_hv_pmos w=24u l=0.5u ng=3
XC1N2 bit1b cm1 gnd gnd sg13_hv_nmos w=12u l=0.6u ng=2

* bit 2: receiver, shifter to vddh, drivers
XI2P codeb2 code2 vcc vcc sg13_hv_pmos w=1u l=0.5u
XI2N codeb2 code2 gnd gnd sg13_hv_nmos w=1u l=0.6u
XS2NA sq2b code2 sa2 gnd sg13_hv_nmos w=12u l=0.6u
XS2NB sq2 codeb2 sb2 gnd sg13_hv_nmos w=12u l=0.6u
XS2EA sa2 en gnd gnd sg13_hv_nmos w=8u l=0.6u
XS2EB sb2 en gnd gnd sg13_hv_nmos w=8u l=0.6u
XS2KA sq2b sq2 gnd gnd sg13_hv_nmos w=2u l=0.6u
XS2KB sq2 sq2b gnd gnd sg13_hv_nmos w=2u l=0.6u
XS2PA sq2b sq2 vddh vddh sg13_hv_pmos w=1u l=0.5u
XS2PB sq2 sq2b vddh vddh sg13_hv_pmos w=1u l=0.5u
XB2P1 bm2 sq2 vddh vddh sg13_hv_pmos w=1u l=0.5u
XB2N1 bm2 sq2 gnd gnd sg13_hv_nmos w=1u l=0.6u
XB2P2 bit2 bm2 vddh vddh sg13_hv_pmos w=12u l=0.5u ng=2
XB2N2 bit2 bm2 gnd gnd sg13_hv_nmos w=6u l=0.6u
XC2P1 cm2 sq2b vddh vddh sg13_hv_pmos w=1u l=0.5u
XC2N1 cm2 sq2b gnd gnd sg13_hv_nmos w=1u l=0.6u
XC2P2 bit2b cm2 vddh vddh sg13_hv_pmos w=12u l=0.5u ng=2
XC2N2 bit2b cm2 gnd gnd sg13_hv_nmos w=6u l=0.6u

* bit 3: receiver, shifter to vddh, drivers
XI3P codeb3 code3 vcc vcc sg13_hv_pmos w=1u l=0.5u
XI3N codeb3 code3 gnd gnd sg13_hv_nmos w=1u l=0.6u
XS3NA sq3b code3 sa3 gnd sg13_hv_nmos w=12u l=0.6u
XS3NB sq3 codeb3 sb3 gnd sg13_hv_nmos w=12u l=0.6u
XS3EA sa3 en gnd gnd sg13_hv_nmos w=8u l=0.6u
XS3EB sb3 en gnd gnd sg13_hv_nmos w=8u l=0.6u
XS3KA sq3b sq3 gnd gnd sg13_hv_nmos w=2u l=0.6u
XS3KB sq3 sq3b gnd gnd sg13_hv_nmos w=2u l=0.6u
XS3PA sq3b sq3 vddh vddh sg13_hv_pmos w=1u l=0.5u
XS3PB sq3 sq3b vddh vddh sg13_hv_pmos w=1u l=0.5u
XB3P1 bm3 sq3 vddh vddh sg13_hv_pmos w=0.5u l=0.5u
XB3N1 bm3 sq3 gnd gnd sg13_hv_nmos w=0.7u l=0.6u
XB3P2 bit3 bm3 vddh vddh sg13_hv_pmos w=6u l=0.5u
XB3N2 bit3 bm3 gnd gnd sg13_hv_nmos w=3u l=0.6u
XC3P1 cm3 sq3b vddh vddh sg13_hv_pmos w=0.5u l=0.5u
XC3N1 cm3 sq3b gnd gnd sg13_hv_nmos w=0.7u l=0.6u
XC3P2 bit3b cm3 vddh vddh sg13_hv_pmos w=6u l=0.5u
XC3N2 bit3b cm3 gnd gnd sg13_hv_nmos w=3u l=0.6u

* bit 4: receiver, shifter to vddh, drivers
XI4P codeb4 code4 vcc vcc sg13_hv_pmos w=1u l=0.5u
XI4N codeb4 code4 gnd gnd sg13_hv_nmos w=1u l=0.6u
XS4NA sq4b code4 sa4 gnd sg13_hv_nmos w=12u l=0.6u
XS4NB sq4 codeb4 sb4 gnd sg13_hv_nmos w=12u l=0.6u
XS4EA sa4 en gnd gnd sg13_hv_nmos w=8u l=0.6u
XS4EB sb4 en gnd gnd sg13_hv_nmos w=8u l=0.6u
XS4KA sq4b sq4 gnd gnd sg13_hv_nmos w=2u l=0.6u
XS4KB sq4 sq4b gnd gnd sg13_hv_nmos w=2u l=0.6u
XS4PA sq4b sq4 vddh vddh sg13_hv_pmos w=1u l=0.5u
XS4PB sq4 sq4b vddh vddh sg13_hv_pmos w=1u l=0.5u
XB4P1 bm4 sq4 vddh vddh sg13_hv_pmos w=0.5u l=0.5u
XB4N1 bm4 sq4 gnd gnd sg13_hv_nmos w=0.7u l=0.6u
XB4P2 bit4 bm4 vddh vddh sg13_hv_pmos w=6u l=0.5u
XB4N2 bit4 bm4 gnd gnd sg13_hv_nmos w=3u l=0.6u
XC4P1 cm4 sq4b vddh vddh sg13_hv_pmos w=0.5u l=0.5u
XC4N1 cm4 sq4b gnd gnd sg13_hv_nmos w=0.7u l=0.6u
XC4P2 bit4b cm4 vddh vddh sg13_hv_pmos w=6u l=0.5u
XC4N2 bit4b cm4 gnd gnd sg13_hv_nmos w=3u l=0.6u

* supply interlock
* The tree opens and vtune is pulled to vcc unless vcc is above 7/13 of vrefh and both
* references are above about vcc - 0.5 V. The ratio keeps vrefh - vcc below 1.2 V
* whenever the tree is closed, so the cascode gate-drain stays in its rating.
* divider, 13 x 19 kohm, 10 uA from vrefh
XRD01 vrefh dv01 gnd rhigh w=0.5u l=6u
XRD02 dv01 dv02 gnd rhigh w=0.5u l=6u
XRD03 dv02 dv03 gnd rhigh w=0.5u l=6u
XRD04 dv03 dv04 gnd rhigh w=0.5u l=6u
XRD05 dv04 dv05 gnd rhigh w=0.5u l=6u
XRD06 dv05 mdiv gnd rhigh w=0.5u l=6u
XRD07 mdiv dv07 gnd rhigh w=0.5u l=6u
XRD08 dv07 dv08 gnd rhigh w=0.5u l=6u
XRD09 dv08 dv09 gnd rhigh w=0.5u l=6u
XRD10 dv09 dv10 gnd rhigh w=0.5u l=6u
XRD11 dv10 dv11 gnd rhigh w=0.5u l=6u
XRD12 dv11 dv12 gnd rhigh w=0.5u l=6u
XRD13 dv12 gnd gnd rhigh w=0.5u l=6u
* comparator, 4 to 8 uA tail
XMC1 cmpx vcc ctail gnd sg13_hv_nmos w=2u l=1u
XMC2 cmpd mdiv ctail gnd sg13_hv_nmos w=2u l=1u
XMC3 cmpd cmpd vddh vddh sg13_hv_pmos w=1u l=1u
XMC4 cmpx cmpd vddh vddh sg13_hv_pmos w=1u l=1u
* 0.3 uA leaker, a tenth of the tail: holds cmpx high when neither input can turn
* the pair on, at the cost of a few mV of offset
XMC5 cmpx vcc vddh vddh sg13_hv_pmos w=0.3u l=20u
XRC ctail gnd gnd rhigh w=0.5u l=31u
* reference-low detector, xb rises when vcc is above a reference by a PMOS threshold
XMDL xb vrefl vcc vcc sg13_hv_pmos w=4u l=0.5u
XMDH xb vrefh vcc vcc sg13_hv_pmos w=4u l=0.5u
XMDP xb vcc gnd gnd sg13_hv_nmos w=0.3u l=20u
* run logic, ratioed on xb because xb only reaches vcc
XR1P run1 cmpx vddh vddh sg13_hv_pmos w=1u l=0.5u
XR2P run gnd run1 vddh sg13_hv_pmos w=0.3u l=8u
XR3N run cmpx gnd gnd sg13_hv_nmos w=1u l=0.6u
XR4N run xb gnd gnd sg13_hv_nmos w=2u l=0.6u
XE1P runb run vddh vddh sg13_hv_pmos w=1u l=0.5u
XE1N runb run gnd gnd sg13_hv_nmos w=0.5u l=0.6u
XE2P en runb vddh vddh sg13_hv_pmos w=4u l=0.5u
XE2N en runb gnd gnd sg13_hv_nmos w=2u l=0.6u

* last tree level, gated by en
* This gating runs from vlhi, the higher of vddh and vrefh. Without vddh the vddh-domain
* nodes sit near gnd, so en is low and the gates below hold both level-5 TGs open while
* the references are up; otherwise every PMOS of the tree would conduct.
XMH1 vlhi vrefh vddh vlhi sg13_hv_pmos w=20u l=0.5u
XMH2 vlhi vddh vrefh vlhi sg13_hv_pmos w=20u l=0.5u
XCH vlhi gnd cap_cmim w=26u l=26u
XG1PA pgh en vlhi vlhi sg13_hv_pmos w=2u l=0.5u
XG1PB pgh bit4 vlhi vlhi sg13_hv_pmos w=2u l=0.5u
XG1NA pgh en gsh gnd sg13_hv_nmos w=2u l=0.6u
XG1NB gsh bit4 gnd gnd sg13_hv_nmos w=2u l=0.6u
XG1P2 ngh pgh vlhi vlhi sg13_hv_pmos w=4u l=0.5u
XG1N2 ngh pgh gnd gnd sg13_hv_nmos w=2u l=0.6u
XG2PA pgl en vlhi vlhi sg13_hv_pmos w=2u l=0.5u
XG2PB pgl bit4b vlhi vlhi sg13_hv_pmos w=2u l=0.5u
XG2NA pgl en gsl gnd sg13_hv_nmos w=2u l=0.6u
XG2NB gsl bit4b gnd gnd sg13_hv_nmos w=2u l=0.6u
XG2P2 ngl pgl vlhi vlhi sg13_hv_pmos w=4u l=0.5u
XG2N2 ngl pgl gnd gnd sg13_hv_nmos w=2u l=0.6u

* transmission-gate tree, level 1 at the string, level 5 at vtune
* Only the PMOS conducts well over 1.7 to 2.6 V with the gates at vddh. Widths grow
* toward vtune as the square root of the fan-in, which gives the least gate area
* for about 1.5 kohm in series.
* level 1: 32u PMOS, 16u NMOS
XT1P00 l1_00 bit0 vrefl vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N00 l1_00 bit0b vrefl gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P01 l1_00 bit0b tap01 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N01 l1_00 bit0 tap01 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P02 l1_01 bit0 tap02 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N02 l1_01 bit0b tap02 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P03 l1_01 bit0b tap03 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N03 l1_01 bit0 tap03 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P04 l1_02 bit0 tap04 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N04 l1_02 bit0b tap04 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P05 l1_02 bit0b tap05 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N05 l1_02 bit0 tap05 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P06 l1_03 bit0 tap06 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N06 l1_03 bit0b tap06 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P07 l1_03 bit0b tap07 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N07 l1_03 bit0 tap07 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P08 l1_04 bit0 tap08 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N08 l1_04 bit0b tap08 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P09 l1_04 bit0b tap09 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N09 l1_04 bit0 tap09 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P10 l1_05 bit0 tap10 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N10 l1_05 bit0b tap10 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P11 l1_05 bit0b tap11 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N11 l1_05 bit0 tap11 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P12 l1_06 bit0 tap12 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N12 l1_06 bit0b tap12 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P13 l1_06 bit0b tap13 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N13 l1_06 bit0 tap13 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P14 l1_07 bit0 tap14 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N14 l1_07 bit0b tap14 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P15 l1_07 bit0b tap15 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N15 l1_07 bit0 tap15 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P16 l1_08 bit0 tap16 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N16 l1_08 bit0b tap16 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P17 l1_08 bit0b tap17 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N17 l1_08 bit0 tap17 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P18 l1_09 bit0 tap18 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N18 l1_09 bit0b tap18 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P19 l1_09 bit0b tap19 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N19 l1_09 bit0 tap19 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P20 l1_10 bit0 tap20 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N20 l1_10 bit0b tap20 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P21 l1_10 bit0b tap21 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N21 l1_10 bit0 tap21 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P22 l1_11 bit0 tap22 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N22 l1_11 bit0b tap22 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P23 l1_11 bit0b tap23 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N23 l1_11 bit0 tap23 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P24 l1_12 bit0 tap24 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N24 l1_12 bit0b tap24 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P25 l1_12 bit0b tap25 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N25 l1_12 bit0 tap25 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P26 l1_13 bit0 tap26 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N26 l1_13 bit0b tap26 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P27 l1_13 bit0b tap27 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N27 l1_13 bit0 tap27 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P28 l1_14 bit0 tap28 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N28 l1_14 bit0b tap28 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P29 l1_14 bit0b tap29 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N29 l1_14 bit0 tap29 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P30 l1_15 bit0 tap30 vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N30 l1_15 bit0b tap30 gnd sg13_hv_nmos w=16u l=0.6u ng=2
XT1P31 l1_15 bit0b vrefh vwell sg13_hv_pmos w=32u l=0.5u ng=4
XT1N31 l1_15 bit0 vrefh gnd sg13_hv_nmos w=16u l=0.6u ng=2
* level 2: 28u PMOS, 14u NMOS
XT2P00 l2_00 bit1 l1_00 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N00 l2_00 bit1b l1_00 gnd sg13_hv_nmos w=14u l=0.6u ng=2
XT2P01 l2_00 bit1b l1_01 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N01 l2_00 bit1 l1_01 gnd sg13_hv_nmos w=14u l=0.6u ng=2
XT2P02 l2_01 bit1 l1_02 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N02 l2_01 bit1b l1_02 gnd sg13_hv_nmos w=14u l=0.6u ng=2
XT2P03 l2_01 bit1b l1_03 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N03 l2_01 bit1 l1_03 gnd sg13_hv_nmos w=14u l=0.6u ng=2
XT2P04 l2_02 bit1 l1_04 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N04 l2_02 bit1b l1_04 gnd sg13_hv_nmos w=14u l=0.6u ng=2
XT2P05 l2_02 bit1b l1_05 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N05 l2_02 bit1 l1_05 gnd sg13_hv_nmos w=14u l=0.6u ng=2
XT2P06 l2_03 bit1 l1_06 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N06 l2_03 bit1b l1_06 gnd sg13_hv_nmos w=14u l=0.6u ng=2
XT2P07 l2_03 bit1b l1_07 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N07 l2_03 bit1 l1_07 gnd sg13_hv_nmos w=14u l=0.6u ng=2
XT2P08 l2_04 bit1 l1_08 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N08 l2_04 bit1b l1_08 gnd sg13_hv_nmos w=14u l=0.6u ng=2
XT2P09 l2_04 bit1b l1_09 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N09 l2_04 bit1 l1_09 gnd sg13_hv_nmos w=14u l=0.6u ng=2
XT2P10 l2_05 bit1 l1_10 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N10 l2_05 bit1b l1_10 gnd sg13_hv_nmos w=14u l=0.6u ng=2
XT2P11 l2_05 bit1b l1_11 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N11 l2_05 bit1 l1_11 gnd sg13_hv_nmos w=14u l=0.6u ng=2
XT2P12 l2_06 bit1 l1_12 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N12 l2_06 bit1b l1_12 gnd sg13_hv_nmos w=14u l=0.6u ng=2
XT2P13 l2_06 bit1b l1_13 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N13 l2_06 bit1 l1_13 gnd sg13_hv_nmos w=14u l=0.6u ng=2
XT2P14 l2_07 bit1 l1_14 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N14 l2_07 bit1b l1_14 gnd sg13_hv_nmos w=14u l=0.6u ng=2
XT2P15 l2_07 bit1b l1_15 vwell sg13_hv_pmos w=28u l=0.5u ng=4
XT2N15 l2_07 bit1 l1_15 gnd sg13_hv_nmos w=14u l=0.6u ng=2
* level 3: 24u PMOS, 12u NMOS
XT3P00 l3_00 bit2 l2_00 vwell sg13_hv_pmos w=24u l=0.5u ng=3
XT3N00 l3_00 bit2b l2_00 gnd sg13_hv_nmos w=12u l=0.6u ng=2
XT3P01 l3_00 bit2b l2_01 vwell sg13_hv_pmos w=24u l=0.5u ng=3
XT3N01 l3_00 bit2 l2_01 gnd sg13_hv_nmos w=12u l=0.6u ng=2
XT3P02 l3_01 bit2 l2_02 vwell sg13_hv_pmos w=24u l=0.5u ng=3
XT3N02 l3_01 bit2b l2_02 gnd sg13_hv_nmos w=12u l=0.6u ng=2
XT3P03 l3_01 bit2b l2_03 vwell sg13_hv_pmos w=24u l=0.5u ng=3
XT3N03 l3_01 bit2 l2_03 gnd sg13_hv_nmos w=12u l=0.6u ng=2
XT3P04 l3_02 bit2 l2_04 vwell sg13_hv_pmos w=24u l=0.5u ng=3
XT3N04 l3_02 bit2b l2_04 gnd sg13_hv_nmos w=12u l=0.6u ng=2
XT3P05 l3_02 bit2b l2_05 vwell sg13_hv_pmos w=24u l=0.5u ng=3
XT3N05 l3_02 bit2 l2_05 gnd sg13_hv_nmos w=12u l=0.6u ng=2
XT3P06 l3_03 bit2 l2_06 vwell sg13_hv_pmos w=24u l=0.5u ng=3
XT3N06 l3_03 bit2b l2_06 gnd sg13_hv_nmos w=12u l=0.6u ng=2
XT3P07 l3_03 bit2b l2_07 vwell sg13_hv_pmos w=24u l=0.5u ng=3
XT3N07 l3_03 bit2 l2_07 gnd sg13_hv_nmos w=12u l=0.6u ng=2
* level 4: 20u PMOS, 10u NMOS
XT4P00 l4_00 bit3 l3_00 vwell sg13_hv_pmos w=20u l=0.5u ng=2
XT4N00 l4_00 bit3b l3_00 gnd sg13_hv_nmos w=10u l=0.6u
XT4P01 l4_00 bit3b l3_01 vwell sg13_hv_pmos w=20u l=0.5u ng=2
XT4N01 l4_00 bit3 l3_01 gnd sg13_hv_nmos w=10u l=0.6u
XT4P02 l4_01 bit3 l3_02 vwell sg13_hv_pmos w=20u l=0.5u ng=2
XT4N02 l4_01 bit3b l3_02 gnd sg13_hv_nmos w=10u l=0.6u
XT4P03 l4_01 bit3b l3_03 vwell sg13_hv_pmos w=20u l=0.5u ng=2
XT4N03 l4_01 bit3 l3_03 gnd sg13_hv_nmos w=10u l=0.6u
* level 5: 16u PMOS, 8u NMOS
XT5P00 vtune pgl l4_00 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT5N00 vtune ngl l4_00 gnd sg13_hv_nmos w=8u l=0.6u
XT5P01 vtune pgh l4_01 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT5N01 vtune ngh l4_01 gnd sg13_hv_nmos w=8u l=0.6u

* vtune pulls
* weak pull to vcc while the tree is open, on also when vddh is absent
XMPP vtune en vcc vwell sg13_hv_pmos w=1u l=1u
* Strong pull for vcc absent with the references up. Without vddh the tree gates sit
* at gnd and every PMOS in the tree conducts, so this device must beat the tree.
XMAP xa vcc vrefl vrefl sg13_hv_pmos w=2u l=0.5u
XMAN xa vcc gnd gnd sg13_hv_nmos w=0.3u l=20u
XMNP vtune xa vcc gnd sg13_hv_nmos w=4u l=0.6u
XCW vwell gnd cap_cmim w=26u l=26u
* 0.2 pF bypass for LO feedthrough from the cascode gates
XCB vtune gnd cap_cmim w=11.5u l=11.5u

.ends phase_dac
