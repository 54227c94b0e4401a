BIOPS edges: output swing across the codes with the weakest LO, quadrant 0
.include chain.spice
.include quad_pins.spice

* The end codes sit furthest from the tank's resonance, so they carry the lowest swing. Mid
* codes are read at 0.85 ns, before vtune has given back the cascode charge (a few mV),
* which moves their swing far less than their phase.
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save lo_src_p lo_src_n out_p out_n
alterparam drive=0.2
foreach c 0 8 16 24 31
  alterparam code=$c
  reset
  tran 0.75p 0.85n 0 0.75p
  let ref = v(lo_src_p)-v(lo_src_n)
  let out = v(out_p)-v(out_n)
  wrdata edges_c{$c}.txt ref out
end
.endc
.end
