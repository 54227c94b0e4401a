BIOPS settled: codes 0, 8, 16, 24 and 31 in quadrant 0 run 20 ns, 28 GHz
.include ../chain.spice
.include ../quad_pins.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save lo_src_p lo_src_n out_p out_n xdut.vtune
foreach c 0 8 16 24 31
  alterparam code=$c
  reset
  tran 0.75p 20.85n 0 0.75p
  let ref = v(lo_src_p)-v(lo_src_n)
  let out = v(out_p)-v(out_n)
  let tune = v(xdut.vtune)
  wrdata settled_c{$c}.txt ref out tune
end
.endc
.end
