BIOPS noise: small-signal output noise at 28 GHz, LO off, quadrant 0, code 16
.include ../chain.spice
.include ../quad_pins.spice

.control
alterparam drive=0
alterparam code=16
reset
alter @vlo_p[acmag]=1
noise v(out_p,out_n) Vlo_p lin 1 28g 28g
setplot noise1
let out_noise_nv = 1e9*onoise_spectrum
print out_noise_nv
.endc
.end
