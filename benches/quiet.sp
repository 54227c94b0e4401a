BIOPS quiet: LO removed after a kick, codes 0 and 31 on the I and Q paths, nothing may oscillate
.include chain.spice
.include quad_pins.spice
.param drive=0

* 20 ps, 1 mA differential kick into the LO pins, so an unstable loop has something to grow from
Ikick lo_p lo_n pulse(0 1m 0.1n 5p 5p 20p 10)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save out_p out_n
foreach q 0 1
  foreach c 0 31
    alterparam quad=$q
    alterparam code=$c
    reset
    tran 1p 2n 0 1p
    let out = v(out_p)-v(out_n)
    wrdata quiet_q{$q}_c{$c}.txt out
  end
end
.endc
.end
