BIOPS irr_drive: adjacent quadrants at codes 0 and 31, nominal and highest LO drive (400 and 600 mVpp)
.include chain.spice
.include quad_pins.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save lo_src_p lo_src_n out_p out_n
foreach a 400 600
  foreach q 0 1 2 3
    foreach c 0 31
      alterparam drive=$a/1000
      alterparam quad=$q
      alterparam code=$c
      reset
      tran 0.75p 0.85n 0 0.75p
      let ref = v(lo_src_p)-v(lo_src_n)
      let out = v(out_p)-v(out_n)
      wrdata irr_a{$a}_q{$q}_c{$c}.txt ref out
    end
  end
end
.endc
.end
