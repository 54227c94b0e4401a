* Phase DAC: rhigh tap string, hv PMOS tree onto the cascode gates, interlock
.subckt phase_dac vcc vddh gnd vrefl vrefh code0 code1 code2 code3 code4 vtune

* hv devices that can see the whole vddh rail (3.465 V at ff_hot), 0.165 V over the
* 3.3 V rating: the shifter and driver devices XL*, XD*, and the interlock devices whose
* gates swing to vlhi. Every other hv device stays within 2.6 V.

* tap string, 4.9 kohm and 0.15 mA over the 0.75 V span
* Segments are spaced so that phase is near-linear in code: the phase moves fastest
* between vcc + 0.55 V and vcc + 0.8 V, where the cascodes leave saturation, and
* that window shifts by about 70 mV over the corners. 20u wide: rhigh near 1360 ohm/sq.
* The lowest 142 mV is split in two, because at ff_hot the cascodes already leave
* saturation there and code 0 to 1 stepped 8.2 deg. Two short segments near the
* top, where every corner steps under 3 deg, are merged to keep 31.
XRS01 vrefl tap01 gnd rhigh w=20u l=6.974u
XRS02 tap01 tap02 gnd rhigh w=20u l=6.975u
XRS03 tap02 tap03 gnd rhigh w=20u l=4.411u
XRS04 tap03 tap04 gnd rhigh w=20u l=2.689u
XRS05 tap04 tap05 gnd rhigh w=20u l=2.101u
XRS06 tap05 tap06 gnd rhigh w=20u l=1.768u
XRS07 tap06 tap07 gnd rhigh w=20u l=1.595u
XRS08 tap07 tap08 gnd rhigh w=20u l=1.437u
XRS09 tap08 tap09 gnd rhigh w=20u l=1.376u
XRS10 tap09 tap10 gnd rhigh w=20u l=1.343u
XRS11 tap10 tap11 gnd rhigh w=20u l=1.323u
XRS12 tap11 tap12 gnd rhigh w=20u l=1.317u
XRS13 tap12 tap13 gnd rhigh w=20u l=1.280u
XRS14 tap13 tap14 gnd rhigh w=20u l=1.283u
XRS15 tap14 tap15 gnd rhigh w=20u l=1.291u
XRS16 tap15 tap16 gnd rhigh w=20u l=1.257u
XRS17 tap16 tap17 gnd rhigh w=20u l=1.204u
XRS18 tap17 tap18 gnd rhigh w=20u l=1.197u
XRS19 tap18 tap19 gnd rhigh w=20u l=1.187u
XRS20 tap19 tap20 gnd rhigh w=20u l=1.144u
XRS21 tap20 tap21 gnd rhigh w=20u l=1.084u
XRS22 tap21 tap22 gnd rhigh w=20u l=1.065u
XRS23 tap22 tap23 gnd rhigh w=20u l=1.002u
XRS24 tap23 tap24 gnd rhigh w=20u l=1.002u
XRS25 tap24 tap25 gnd rhigh w=20u l=1.033u
XRS26 tap25 tap26 gnd rhigh w=20u l=1.038u
XRS27 tap26 tap27 gnd rhigh w=20u l=1.157u
XRS28 tap27 tap28 gnd rhigh w=20u l=2.965u
XRS29 tap28 tap29 gnd rhigh w=20u l=2.465u
* Tap 30 sits 1.7 um higher than the 28 GHz spacing alone asks: in the lowest tank state at
* 24.25 GHz the phase still moves fast near vrefh, and code 30 to 31 stepped 8.4 deg there
* (tt); now 7.0, with 6.6 deg at 28 GHz and ss_cold (doc/attempts/low_phase_step.rst).
XRS30 tap29 tap30 gnd rhigh w=20u l=6.320u
XRS31 tap30 vrefh gnd rhigh w=20u l=11.247u

* wells of the tree, the higher of vcc and vrefh
* 10u/0.5u pair: carries only junction leakage and the well charge on a ramp
XMW1 vwell vrefh vcc vwell sg13_hv_pmos w=10u l=0.5u
XMW2 vwell vcc vrefh vwell sg13_hv_pmos w=10u l=0.5u
* 26u x 26u: holds the well through supply ramps
XCW vwell gnd cap_cmim w=26u l=26u

* interlock supply, the higher of vddh and vrefh, so it works before vddh is up
XMH1 vlhi vrefh vddh vlhi sg13_hv_pmos w=10u l=0.5u
XMH2 vlhi vddh vrefh vlhi sg13_hv_pmos w=10u l=0.5u
XCH vlhi gnd cap_cmim w=26u l=26u

* bit 0: receiver at vcc, shifter to vddh, drivers
* 4u/2u receiver: its PMOS sits under threshold with a 1.08 V high at 1.575 V vcc
XI0P codeb0 code0 vcc vcc sg13_hv_pmos w=4u l=0.5u
XI0N codeb0 code0 gnd gnd sg13_hv_nmos w=2u l=0.6u
* 5u x 5u: the pin edge kicks the receiver output below gnd, -0.25 V without it under a
* shifter node at vddh (ff_hot)
XKC0 codeb0 gnd cap_cmim w=5u l=5u
* 9u pull-downs against 1u/1u cross-coupled loads: 6u did not flip at ss_cold with a 1.08 V
* high and vddh at 3.465 V, and 12u let a code step pull the tree lines further below gnd
* (sg13_hv devices at 3.598 V at ff_hot).
* 4u/0.6u keepers hold the low node. With 12u and no keepers the pin edge took a
* floating low node to -0.17 V under its partner at vddh (ff_hot).
XL0NA lsb0 code0 gnd gnd sg13_hv_nmos w=9u l=0.6u
XL0NB ls0 codeb0 gnd gnd sg13_hv_nmos w=9u l=0.6u
XL0PA lsb0 ls0 vddh vddh sg13_hv_pmos w=1u l=1u
XL0PB ls0 lsb0 vddh vddh sg13_hv_pmos w=1u l=1u
XL0KA lsb0 ls0 gnd gnd sg13_hv_nmos w=4u l=0.6u
XL0KB ls0 lsb0 gnd gnd sg13_hv_nmos w=4u l=0.6u
* Each line follows the shifter node of its own polarity through two inversions, so it
* falls on the shifter's fast edge and rises on its slow one: every switch closes before
* its partner opens. Driven straight from the opposite node, the lines rose about 1 ns
* before their complements fell, and the floating tree was pumped to 3.7 V.
* 1u pre-drivers, the NMOS 3u long, keep both edges slow. A fast closing line pulls
* its partner below gnd through the tree, -0.26 V at ff_hot with a 6u pre-driver, and
* that sits under a driver PMOS source at vddh.
* 24u/12u drivers: a level-1 line carries 16 tree gates, about 0.7 pF, and 12u holds the partner
XE0PA ya0 ls0 vddh vddh sg13_hv_pmos w=1u l=0.5u
XE0NA ya0 ls0 gnd gnd sg13_hv_nmos w=1u l=3u
XD0PA bit0 ya0 vddh vddh sg13_hv_pmos w=24u l=0.5u ng=3
XD0NA bit0 ya0 gnd gnd sg13_hv_nmos w=12u l=0.6u
XE0PB yb0 lsb0 vddh vddh sg13_hv_pmos w=1u l=0.5u
XE0NB yb0 lsb0 gnd gnd sg13_hv_nmos w=1u l=3u
XD0PB bitb0 yb0 vddh vddh sg13_hv_pmos w=24u l=0.5u ng=3
XD0NB bitb0 yb0 gnd gnd sg13_hv_nmos w=12u l=0.6u

* bit 1: receiver at vcc, shifter to vddh, drivers
XI1P codeb1 code1 vcc vcc sg13_hv_pmos w=4u l=0.5u
XI1N codeb1 code1 gnd gnd sg13_hv_nmos w=2u l=0.6u
XKC1 codeb1 gnd cap_cmim w=5u l=5u
XL1NA lsb1 code1 gnd gnd sg13_hv_nmos w=9u l=0.6u
XL1NB ls1 codeb1 gnd gnd sg13_hv_nmos w=9u l=0.6u
XL1PA lsb1 ls1 vddh vddh sg13_hv_pmos w=1u l=1u
XL1PB ls1 lsb1 vddh vddh sg13_hv_pmos w=1u l=1u
XL1KA lsb1 ls1 gnd gnd sg13_hv_nmos w=4u l=0.6u
XL1KB ls1 lsb1 gnd gnd sg13_hv_nmos w=4u l=0.6u
XE1PA ya1 ls1 vddh vddh sg13_hv_pmos w=1u l=0.5u
XE1NA ya1 ls1 gnd gnd sg13_hv_nmos w=1u l=3u
XD1PA bit1 ya1 vddh vddh sg13_hv_pmos w=24u l=0.5u ng=3
XD1NA bit1 ya1 gnd gnd sg13_hv_nmos w=12u l=0.6u
XE1PB yb1 lsb1 vddh vddh sg13_hv_pmos w=1u l=0.5u
XE1NB yb1 lsb1 gnd gnd sg13_hv_nmos w=1u l=3u
XD1PB bitb1 yb1 vddh vddh sg13_hv_pmos w=24u l=0.5u ng=3
XD1NB bitb1 yb1 gnd gnd sg13_hv_nmos w=12u l=0.6u

* bit 2: receiver at vcc, shifter to vddh, drivers
XI2P codeb2 code2 vcc vcc sg13_hv_pmos w=4u l=0.5u
XI2N codeb2 code2 gnd gnd sg13_hv_nmos w=2u l=0.6u
XKC2 codeb2 gnd cap_cmim w=5u l=5u
XL2NA lsb2 code2 gnd gnd sg13_hv_nmos w=9u l=0.6u
XL2NB ls2 codeb2 gnd gnd sg13_hv_nmos w=9u l=0.6u
XL2PA lsb2 ls2 vddh vddh sg13_hv_pmos w=1u l=1u
XL2PB ls2 lsb2 vddh vddh sg13_hv_pmos w=1u l=1u
XL2KA lsb2 ls2 gnd gnd sg13_hv_nmos w=4u l=0.6u
XL2KB ls2 lsb2 gnd gnd sg13_hv_nmos w=4u l=0.6u
XE2PA ya2 ls2 vddh vddh sg13_hv_pmos w=1u l=0.5u
XE2NA ya2 ls2 gnd gnd sg13_hv_nmos w=1u l=3u
XD2PA bit2 ya2 vddh vddh sg13_hv_pmos w=24u l=0.5u ng=3
XD2NA bit2 ya2 gnd gnd sg13_hv_nmos w=12u l=0.6u
XE2PB yb2 lsb2 vddh vddh sg13_hv_pmos w=1u l=0.5u
XE2NB yb2 lsb2 gnd gnd sg13_hv_nmos w=1u l=3u
XD2PB bitb2 yb2 vddh vddh sg13_hv_pmos w=24u l=0.5u ng=3
XD2NB bitb2 yb2 gnd gnd sg13_hv_nmos w=12u l=0.6u

* bit 3: receiver at vcc, shifter to vddh, drivers
XI3P codeb3 code3 vcc vcc sg13_hv_pmos w=4u l=0.5u
XI3N codeb3 code3 gnd gnd sg13_hv_nmos w=2u l=0.6u
XKC3 codeb3 gnd cap_cmim w=5u l=5u
XL3NA lsb3 code3 gnd gnd sg13_hv_nmos w=9u l=0.6u
XL3NB ls3 codeb3 gnd gnd sg13_hv_nmos w=9u l=0.6u
XL3PA lsb3 ls3 vddh vddh sg13_hv_pmos w=1u l=1u
XL3PB ls3 lsb3 vddh vddh sg13_hv_pmos w=1u l=1u
XL3KA lsb3 ls3 gnd gnd sg13_hv_nmos w=4u l=0.6u
XL3KB ls3 lsb3 gnd gnd sg13_hv_nmos w=4u l=0.6u
XE3PA ya3 ls3 vddh vddh sg13_hv_pmos w=1u l=0.5u
XE3NA ya3 ls3 gnd gnd sg13_hv_nmos w=1u l=3u
XD3PA bit3 ya3 vddh vddh sg13_hv_pmos w=24u l=0.5u ng=3
XD3NA bit3 ya3 gnd gnd sg13_hv_nmos w=12u l=0.6u
XE3PB yb3 lsb3 vddh vddh sg13_hv_pmos w=1u l=0.5u
XE3NB yb3 lsb3 gnd gnd sg13_hv_nmos w=1u l=3u
XD3PB bitb3 yb3 vddh vddh sg13_hv_pmos w=24u l=0.5u ng=3
XD3NB bitb3 yb3 gnd gnd sg13_hv_nmos w=12u l=0.6u

* bit 4: receiver at vcc, shifter to vddh, drivers
XI4P codeb4 code4 vcc vcc sg13_hv_pmos w=4u l=0.5u
XI4N codeb4 code4 gnd gnd sg13_hv_nmos w=2u l=0.6u
XKC4 codeb4 gnd cap_cmim w=5u l=5u
XL4NA lsb4 code4 gnd gnd sg13_hv_nmos w=9u l=0.6u
XL4NB ls4 codeb4 gnd gnd sg13_hv_nmos w=9u l=0.6u
XL4PA lsb4 ls4 vddh vddh sg13_hv_pmos w=1u l=1u
XL4PB ls4 lsb4 vddh vddh sg13_hv_pmos w=1u l=1u
XL4KA lsb4 ls4 gnd gnd sg13_hv_nmos w=4u l=0.6u
XL4KB ls4 lsb4 gnd gnd sg13_hv_nmos w=4u l=0.6u
XE4PA ya4 ls4 vddh vddh sg13_hv_pmos w=1u l=0.5u
XE4NA ya4 ls4 gnd gnd sg13_hv_nmos w=1u l=3u
XD4PA bit4 ya4 vddh vddh sg13_hv_pmos w=24u l=0.5u ng=3
XD4NA bit4 ya4 gnd gnd sg13_hv_nmos w=12u l=0.6u
XE4PB yb4 lsb4 vddh vddh sg13_hv_pmos w=1u l=0.5u
XE4NB yb4 lsb4 gnd gnd sg13_hv_nmos w=1u l=3u
XD4PB bitb4 yb4 vddh vddh sg13_hv_pmos w=24u l=0.5u ng=3
XD4NB bitb4 yb4 gnd gnd sg13_hv_nmos w=12u l=0.6u

* PMOS tree, level 1 at the string, level 5 at the root
* A tap that is selected has its gates at gnd. Over 1.68 to 2.58 V a PMOS with its
* gate at gnd has 1 V or more of overdrive, while an NMOS with its gate at vddh fades
* toward the top of the string, so the tree is PMOS only.
* 16u each: about 0.6 kohm, 3 kohm through five levels. Wider devices do not settle vtune
* faster, because their junctions add as much capacitance as their channels take away
* resistance, and a full-scale step then settles slower (design failures).
XT1L00 t1_00 bit0 vrefl vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H00 t1_00 bitb0 tap01 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1L01 t1_01 bit0 tap02 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H01 t1_01 bitb0 tap03 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1L02 t1_02 bit0 tap04 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H02 t1_02 bitb0 tap05 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1L03 t1_03 bit0 tap06 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H03 t1_03 bitb0 tap07 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1L04 t1_04 bit0 tap08 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H04 t1_04 bitb0 tap09 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1L05 t1_05 bit0 tap10 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H05 t1_05 bitb0 tap11 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1L06 t1_06 bit0 tap12 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H06 t1_06 bitb0 tap13 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1L07 t1_07 bit0 tap14 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H07 t1_07 bitb0 tap15 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1L08 t1_08 bit0 tap16 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H08 t1_08 bitb0 tap17 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1L09 t1_09 bit0 tap18 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H09 t1_09 bitb0 tap19 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1L10 t1_10 bit0 tap20 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H10 t1_10 bitb0 tap21 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1L11 t1_11 bit0 tap22 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H11 t1_11 bitb0 tap23 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1L12 t1_12 bit0 tap24 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H12 t1_12 bitb0 tap25 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1L13 t1_13 bit0 tap26 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H13 t1_13 bitb0 tap27 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1L14 t1_14 bit0 tap28 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H14 t1_14 bitb0 tap29 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1L15 t1_15 bit0 tap30 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT1H15 t1_15 bitb0 vrefh vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2L00 t2_00 bit1 t1_00 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2H00 t2_00 bitb1 t1_01 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2L01 t2_01 bit1 t1_02 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2H01 t2_01 bitb1 t1_03 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2L02 t2_02 bit1 t1_04 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2H02 t2_02 bitb1 t1_05 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2L03 t2_03 bit1 t1_06 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2H03 t2_03 bitb1 t1_07 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2L04 t2_04 bit1 t1_08 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2H04 t2_04 bitb1 t1_09 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2L05 t2_05 bit1 t1_10 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2H05 t2_05 bitb1 t1_11 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2L06 t2_06 bit1 t1_12 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2H06 t2_06 bitb1 t1_13 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2L07 t2_07 bit1 t1_14 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT2H07 t2_07 bitb1 t1_15 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT3L00 t3_00 bit2 t2_00 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT3H00 t3_00 bitb2 t2_01 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT3L01 t3_01 bit2 t2_02 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT3H01 t3_01 bitb2 t2_03 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT3L02 t3_02 bit2 t2_04 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT3H02 t3_02 bitb2 t2_05 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT3L03 t3_03 bit2 t2_06 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT3H03 t3_03 bitb2 t2_07 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT4L00 t4_00 bit3 t3_00 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT4H00 t4_00 bitb3 t3_01 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT4L01 t4_01 bit3 t3_02 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT4H01 t4_01 bitb3 t3_03 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT5L00 root bit4 t4_00 vwell sg13_hv_pmos w=16u l=0.5u ng=2
XT5H00 root bitb4 t4_01 vwell sg13_hv_pmos w=16u l=0.5u ng=2

* supply interlock
* vok is pulled low only while vcc and both string ends are up, and rises to vlhi otherwise.
* Each stack gate conducts from about 0.8 V, so a string end counts as present from there.
* 1u/8u load: weak against the stack, so vok idles near gnd on little current
XVN vok vcc vs1 gnd sg13_hv_nmos w=2u l=0.6u
XVL vs1 vrefl vs2 gnd sg13_hv_nmos w=2u l=0.6u
XVH vs2 vrefh gnd gnd sg13_hv_nmos w=2u l=0.6u
XVP vok gnd vlhi vlhi sg13_hv_pmos w=1u l=8u
* 8u x 8u: about 95 fF from vlhi, so vok rises with a 5 ns ramp of vlhi while the stack is off.
* The load alone left vok 0.8 V behind, and the tree pulled vtune to 1.7 V with vcc absent.
XCV vok vlhi cap_cmim w=8u l=8u

* stop, vok buffered twice for the root switch and the pull to vcc
* 1u/4u first stage: stop rises as soon as vok passes an NMOS threshold
XRP ready vok vlhi vlhi sg13_hv_pmos w=1u l=0.5u
XRN ready vok gnd gnd sg13_hv_nmos w=4u l=0.6u
* 8u/4u second stage: drives the 32u root switch gate within a ramp
XSP stop ready vlhi vlhi sg13_hv_pmos w=8u l=0.5u
XSN stop ready gnd gnd sg13_hv_nmos w=4u l=0.6u

* root switch, open while stop is high so that vtune cannot follow the tree
* 32u: 0.3 kohm in series with the tree
XRT vtune stop root vwell sg13_hv_pmos w=32u l=0.5u ng=4
* pull of vtune to vcc while stop is high, which holds vtune at the cascode drains while vcc is absent
* 4u/0.6u: beats a leaking root switch by far
XPD vtune stop vcc gnd sg13_hv_nmos w=4u l=0.6u
* pull of vtune to vcc while vrefh is missing
* With vddh also missing there is no rail to open the root switch, so this device must win
* against the whole tree, whose gates then sit at gnd. Left at vcc - Vt, vtune put the
* cascode drain 1.4 V over its source. 8u/0.5u: off in use, gate at vrefh and above every tap
XPU vtune vrefh vcc vwell sg13_hv_pmos w=8u l=0.5u

* 11.5u x 11.5u: 0.2 pF bypass for LO feedthrough from the cascode gates
XCB vtune gnd cap_cmim w=11.5u l=11.5u

* estimated wire loads
cwire_vtune vtune gnd 20f
cwire_root root gnd 10f

.ends phase_dac
