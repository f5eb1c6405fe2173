* Mamelo biquad core: Bernoulli cells, u1 loop, input and output devices, capacitor array
* This is the drawn leaf block. Its cascodes, sinks, rail and bias are in biquad_bias.

* Every npn13G2 runs with selft=0. The kit's thermal node stalls the transient
* solver near zero current during power-up, and at 10 uA a unit the self-heating
* is far below 0.1 K.

* Node levels above vss, at tt and code 16: vl 0.76 V, iin 1.47 V, n1 n2 0.74 V,
* i01 i02 1.47 V, i03 2.18 V, xh 1.45 V, xl 0.73 V. Every junction at 60 uA (k = 1) is six Nx=1 units,
* Qin and Qo at D = 20 uA are four.
.subckt biquad_core vss vl iin c1 co i01 i02 i03 n1 n2 xh cta cf xl crep
* input device, log compression of D(1 + m sin wt)
XQin1 iin iin vl vss npn13G2 Nx=1 selft=0
XQin2 iin iin vl vss npn13G2 Nx=1 selft=0
XQin3 iin iin vl vss npn13G2 Nx=1 selft=0
XQin4 iin iin vl vss npn13G2 Nx=1 selft=0

* Bernoulli cell 1 (w1), collector to the cascode and copy mirror in biquad_bias
XQ1a c1 iin n1 vss npn13G2 Nx=1 selft=0
XQ1b c1 iin n1 vss npn13G2 Nx=1 selft=0
XQ1c c1 iin n1 vss npn13G2 Nx=1 selft=0
XQ1d c1 iin n1 vss npn13G2 Nx=1 selft=0
XQ1e c1 iin n1 vss npn13G2 Nx=1 selft=0
XQ1f c1 iin n1 vss npn13G2 Nx=1 selft=0

* level shifter Q01, I01 from the dac into i01
XQ01a i01 i01 n1 vss npn13G2 Nx=1 selft=0
XQ01b i01 i01 n1 vss npn13G2 Nx=1 selft=0
XQ01c i01 i01 n1 vss npn13G2 Nx=1 selft=0
XQ01d i01 i01 n1 vss npn13G2 Nx=1 selft=0
XQ01e i01 i01 n1 vss npn13G2 Nx=1 selft=0
XQ01f i01 i01 n1 vss npn13G2 Nx=1 selft=0

* Bernoulli cell 2 (w2); its collector current is the input of the u1 loop
XQ2a xh i01 n2 vss npn13G2 Nx=1 selft=0
XQ2b xh i01 n2 vss npn13G2 Nx=1 selft=0
XQ2c xh i01 n2 vss npn13G2 Nx=1 selft=0
XQ2d xh i01 n2 vss npn13G2 Nx=1 selft=0
XQ2e xh i01 n2 vss npn13G2 Nx=1 selft=0
XQ2f xh i01 n2 vss npn13G2 Nx=1 selft=0

* output level shifter Q02 and output device
XQ02a i02 i02 n2 vss npn13G2 Nx=1 selft=0
XQ02b i02 i02 n2 vss npn13G2 Nx=1 selft=0
XQ02c i02 i02 n2 vss npn13G2 Nx=1 selft=0
XQ02d i02 i02 n2 vss npn13G2 Nx=1 selft=0
XQ02e i02 i02 n2 vss npn13G2 Nx=1 selft=0
XQ02f i02 i02 n2 vss npn13G2 Nx=1 selft=0
XQoa co i02 vl vss npn13G2 Nx=1 selft=0
XQob co i02 vl vss npn13G2 Nx=1 selft=0
XQoc co i02 vl vss npn13G2 Nx=1 selft=0
XQod co i02 vl vss npn13G2 Nx=1 selft=0

* u1 = I03^2 / IC2, Frey-type exponential current on a ground-referenced loop
* Loop D1 D2 D3 (up) against Ta, F, Tx (down). Ta carries IC2, F carries If = I03,
* so Tx sinks u1 = I03^2/IC2 = I03 exp((vn2 - vn1)/VT) from node 1.
* F's emitter current comes from Tf, a copy of D1, instead of a MOS sink.
XD1a s1 s1 vss vss npn13G2 Nx=1 selft=0
XD1b s1 s1 vss vss npn13G2 Nx=1 selft=0
XD1c s1 s1 vss vss npn13G2 Nx=1 selft=0
XD1d s1 s1 vss vss npn13G2 Nx=1 selft=0
XD1e s1 s1 vss vss npn13G2 Nx=1 selft=0
XD1f s1 s1 vss vss npn13G2 Nx=1 selft=0
XD2a s2 s2 s1 vss npn13G2 Nx=1 selft=0
XD2b s2 s2 s1 vss npn13G2 Nx=1 selft=0
XD2c s2 s2 s1 vss npn13G2 Nx=1 selft=0
XD2d s2 s2 s1 vss npn13G2 Nx=1 selft=0
XD2e s2 s2 s1 vss npn13G2 Nx=1 selft=0
XD2f s2 s2 s1 vss npn13G2 Nx=1 selft=0
XD3a i03 i03 s2 vss npn13G2 Nx=1 selft=0
XD3b i03 i03 s2 vss npn13G2 Nx=1 selft=0
XD3c i03 i03 s2 vss npn13G2 Nx=1 selft=0
XD3d i03 i03 s2 vss npn13G2 Nx=1 selft=0
XD3e i03 i03 s2 vss npn13G2 Nx=1 selft=0
XD3f i03 i03 s2 vss npn13G2 Nx=1 selft=0
XTaa cta i03 xh vss npn13G2 Nx=1 selft=0
XTab cta i03 xh vss npn13G2 Nx=1 selft=0
XTac cta i03 xh vss npn13G2 Nx=1 selft=0
XTad cta i03 xh vss npn13G2 Nx=1 selft=0
XTae cta i03 xh vss npn13G2 Nx=1 selft=0
XTaf cta i03 xh vss npn13G2 Nx=1 selft=0
XFa cf xh xl vss npn13G2 Nx=1 selft=0
XFb cf xh xl vss npn13G2 Nx=1 selft=0
XFc cf xh xl vss npn13G2 Nx=1 selft=0
XFd cf xh xl vss npn13G2 Nx=1 selft=0
XFe cf xh xl vss npn13G2 Nx=1 selft=0
XFf cf xh xl vss npn13G2 Nx=1 selft=0
* Tf sinks F's emitter current as a copy of D1, so D1's noise cancels in the
* loop and the stack current's noise enters u1 twice instead of three times.
XTfa xl s1 vss vss npn13G2 Nx=1 selft=0
XTfb xl s1 vss vss npn13G2 Nx=1 selft=0
XTfc xl s1 vss vss npn13G2 Nx=1 selft=0
XTfd xl s1 vss vss npn13G2 Nx=1 selft=0
XTfe xl s1 vss vss npn13G2 Nx=1 selft=0
XTff xl s1 vss vss npn13G2 Nx=1 selft=0
XTxa n1 xl vss vss npn13G2 Nx=1 selft=0
XTxb n1 xl vss vss npn13G2 Nx=1 selft=0
XTxc n1 xl vss vss npn13G2 Nx=1 selft=0
XTxd n1 xl vss vss npn13G2 Nx=1 selft=0
XTxe n1 xl vss vss npn13G2 Nx=1 selft=0
XTxf n1 xl vss vss npn13G2 Nx=1 selft=0

* capacitor array: C1 32 units, C2 16 units, Crep 3 units of 31.1 um square
* Crep keeps its ratio to C1, because the ramp copy IC1/50 grew with the core.
* C1 and C2 return to vl, the core's own ground, so noise on vl moves every
* node of the core together and never reaches iout.
XC1a n1 vl cap_cmim w=31.1u l=31.1u
XC1b n1 vl cap_cmim w=31.1u l=31.1u
XC1c n1 vl cap_cmim w=31.1u l=31.1u
XC1d n1 vl cap_cmim w=31.1u l=31.1u
XC1e n1 vl cap_cmim w=31.1u l=31.1u
XC1f n1 vl cap_cmim w=31.1u l=31.1u
XC1g n1 vl cap_cmim w=31.1u l=31.1u
XC1h n1 vl cap_cmim w=31.1u l=31.1u
XC1i n1 vl cap_cmim w=31.1u l=31.1u
XC1j n1 vl cap_cmim w=31.1u l=31.1u
XC1k n1 vl cap_cmim w=31.1u l=31.1u
XC1l n1 vl cap_cmim w=31.1u l=31.1u
XC1m n1 vl cap_cmim w=31.1u l=31.1u
XC1n n1 vl cap_cmim w=31.1u l=31.1u
XC1o n1 vl cap_cmim w=31.1u l=31.1u
XC1p n1 vl cap_cmim w=31.1u l=31.1u
XC1q n1 vl cap_cmim w=31.1u l=31.1u
XC1r n1 vl cap_cmim w=31.1u l=31.1u
XC1s n1 vl cap_cmim w=31.1u l=31.1u
XC1t n1 vl cap_cmim w=31.1u l=31.1u
XC1u n1 vl cap_cmim w=31.1u l=31.1u
XC1v n1 vl cap_cmim w=31.1u l=31.1u
XC1w n1 vl cap_cmim w=31.1u l=31.1u
XC1x n1 vl cap_cmim w=31.1u l=31.1u
XC1y n1 vl cap_cmim w=31.1u l=31.1u
XC1z n1 vl cap_cmim w=31.1u l=31.1u
XC1aa n1 vl cap_cmim w=31.1u l=31.1u
XC1ab n1 vl cap_cmim w=31.1u l=31.1u
XC1ac n1 vl cap_cmim w=31.1u l=31.1u
XC1ad n1 vl cap_cmim w=31.1u l=31.1u
XC1ae n1 vl cap_cmim w=31.1u l=31.1u
XC1af n1 vl cap_cmim w=31.1u l=31.1u
XC2a n2 vl cap_cmim w=31.1u l=31.1u
XC2b n2 vl cap_cmim w=31.1u l=31.1u
XC2c n2 vl cap_cmim w=31.1u l=31.1u
XC2d n2 vl cap_cmim w=31.1u l=31.1u
XC2e n2 vl cap_cmim w=31.1u l=31.1u
XC2f n2 vl cap_cmim w=31.1u l=31.1u
XC2g n2 vl cap_cmim w=31.1u l=31.1u
XC2h n2 vl cap_cmim w=31.1u l=31.1u
XC2i n2 vl cap_cmim w=31.1u l=31.1u
XC2j n2 vl cap_cmim w=31.1u l=31.1u
XC2k n2 vl cap_cmim w=31.1u l=31.1u
XC2l n2 vl cap_cmim w=31.1u l=31.1u
XC2m n2 vl cap_cmim w=31.1u l=31.1u
XC2n n2 vl cap_cmim w=31.1u l=31.1u
XC2o n2 vl cap_cmim w=31.1u l=31.1u
XC2p n2 vl cap_cmim w=31.1u l=31.1u
XCra crep vss cap_cmim w=31.1u l=31.1u
XCrb crep vss cap_cmim w=31.1u l=31.1u
XCrc crep vss cap_cmim w=31.1u l=31.1u
.ends biquad_core
