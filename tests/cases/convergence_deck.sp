BIOPS convergence test deck: tran lines of every form
.include chain.spice
.include ../blocks/biops_core.spice
.include "$ROOT/blocks/coil.spice"

.tran 1p 2n
.control
save out_p out_n
tran 0.75p 0.85n 0 0.75p
  tran 0.1n 24n 0 0.2n
TRAN 1p 1n 0.4n
tran 0.5p 1n 0.4n 0.5p uic
wrdata out.txt out_p out_n
.endc
.end
