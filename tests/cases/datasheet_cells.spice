* The cells of bench cal
* biquad_core, extracted by the project
* biquad_core
.subckt biquad_core vss vl iin c1 co i01 i02 i03 n1 n2 xh cta cf xl crep
.ends biquad_core
* ptat
.subckt ptat vdd vddd vss cal_en iref icas ithr icmp bias_ok ok
.ends ptat
