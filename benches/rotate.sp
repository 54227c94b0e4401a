BIOPS rotate: quadrant pins stepped through 0 to 3 at codes 0 and 31, 28 GHz
.include chain.spice

* quadrant pins, 2.5 ns a quadrant, the hv decoder takes up to 1.5 ns to turn a tail off
.param hold=2.5n
Vquad0 quad0_src 0 pwl(0 0 {hold} 0 {hold+50p} 1.2 {2*hold} 1.2 {2*hold+50p} 0 {3*hold} 0 {3*hold+50p} 1.2)
Rquad0 quad0_src quad0 200
Vquad1 quad1_src 0 pwl(0 0 {2*hold} 0 {2*hold+50p} 1.2)
Rquad1 quad1_src quad1 200

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save lo_src_p lo_src_n out_p out_n quad0 quad1
foreach c 0 31
  alterparam code=$c
  reset
  tran 0.75p 10n 0 0.75p
  let ref = v(lo_src_p)-v(lo_src_n)
  let out = v(out_p)-v(out_n)
  wrdata rotate_code{$c}.txt ref out quad0 quad1
end
.endc
.end
