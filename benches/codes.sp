BIOPS codes: every code in quadrant 0, 28 GHz
.include chain.spice
.include quad_pins.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save lo_src_p lo_src_n out_p out_n
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  reset
  tran 1p 0.85n 0 1p
  let ref = v(lo_src_p)-v(lo_src_n)
  let out = v(out_p)-v(out_n)
  wrdata codes_c{$c}.txt ref out
end
.endc
.end
