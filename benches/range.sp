BIOPS range: four quadrants at codes 0 and 31
.include chain.spice
.include quad_pins.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save lo_src_p lo_src_n out_p out_n
foreach q 0 1 2 3
  foreach c 0 31
    alterparam quad=$q
    alterparam code=$c
    reset
    tran 0.75p 0.85n 0 0.75p
    let ref = v(lo_src_p)-v(lo_src_n)
    let out = v(out_p)-v(out_n)
    wrdata range_q{$q}_c{$c}.txt ref out
  end
end
.endc
.end
