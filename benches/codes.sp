BIOPS codes: every code in quadrant 0, 28 GHz
.include chain.spice
.include quad_pins.spice

* The cascode gates take charge from vtune as the tank swing builds, and the DAC gives it back
* over several ns. Read at 6.85 ns, codes 8, 16 and 24 agree with a reading 10 ns later within
* 0.25 deg at every corner (doc/settled.rst); at 0.85 ns code 16 was still 1.5 deg short.
* Trap at 1 ps: against 0.5 ps the figures moved 0.14 deg (largest step), 0.03 deg (smallest
* step), 0.04 dB (lowest swing) and 0.05 dB (spread) at tt, 28 GHz, and at most 0.07 deg and
* 0.03 dB at 24.25 GHz in the lowest state (doc/attempts/ci_time.rst).

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save lo_src_p lo_src_n out_p out_n
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  reset
  tran 1p 6.85n 0 1p
  let ref = v(lo_src_p)-v(lo_src_n)
  let out = v(out_p)-v(out_n)
  wrdata codes_c{$c}.txt ref out
end
.endc
.end
