* Lumped coil model, 200 pH with Q 10 at 28 GHz
.subckt coil 1 2 l=200p q=10 fq=28e9
L1 1 mid {l}
R1 mid 2 {2*3.14159265*fq*l/q}
.ends coil
