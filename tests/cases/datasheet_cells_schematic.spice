* The cells of bench cal
* biquad_core
.subckt biquad_core vss vl iin c1 co i01 i02 i03 n1 n2 xh cta cf xl crep
.ends biquad_core
