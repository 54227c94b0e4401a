BIOPS quiet: LO removed at codes 0 and 31, every quadrant, nothing may oscillate
.include chain.spice
.include quad_pins.spice
.param drive=0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save out_p out_n
foreach q 0 1 2 3
  foreach c 0 31
    alterparam quad=$q
    alterparam code=$c
    reset
    tran 1p 2n 0 2p
    let out = v(out_p)-v(out_n)
    wrdata quiet_q{$q}_c{$c}.txt out
  end
end
.endc
.end
