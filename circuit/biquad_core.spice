* Mamelo biquad core: Bernoulli cells, u1 loop, input and output devices, capacitor array
* This is the drawn leaf block. Its cascodes, sinks, rail and bias are in biquad_bias.

* Every npn13G2 runs with selft=0. The kit's thermal node stalls the transient
* solver near zero current during power-up, and at 10 uA a unit the self-heating
* is far below 0.1 K.

* Node levels above vss at tt and code 16, whole circuit with this core
* extracted (settling run of the ac bench, 2026-12-25): iin, i01 and i02 1.47,
* i03 1.96, c1 1.27, co 1.35, n1 and n2 0.74, vl 0.76, xh 1.31, xl 0.65,
* s1 0.65, s2 1.31, cta 2.17, cf 1.29 V. Each junction of the signal chain at
* 60 uA (k = 1) is six Nx=1 units, Qin and Qo at D = 20 uA are four, and each
* junction of the u1 loop is 96 units.

* eight npn13G2 units in parallel, the building block of the u1 loop's junctions
.subckt npn8 c b e vss
XQ1 c b e vss npn13G2 Nx=1 selft=0
XQ2 c b e vss npn13G2 Nx=1 selft=0
XQ3 c b e vss npn13G2 Nx=1 selft=0
XQ4 c b e vss npn13G2 Nx=1 selft=0
XQ5 c b e vss npn13G2 Nx=1 selft=0
XQ6 c b e vss npn13G2 Nx=1 selft=0
XQ7 c b e vss npn13G2 Nx=1 selft=0
XQ8 c b e vss npn13G2 Nx=1 selft=0
.ends npn8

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
* The kit draws 10% area sigma for every npn13G2 instance whatever its Nx, and
* D2, D3, Ta, F, Tf and Tx each move u1, the untrimmed cutoff and so the trim
* code one for one. 96 units a junction keep the code's spread near 2.5% of k,
* which the trim range holds at three sigma beside the corners' R C spread.
* D1 cancels but stays at 96 so that Tf copies it 1:1.
XD1_01 s1 s1 vss vss npn8
XD1_02 s1 s1 vss vss npn8
XD1_03 s1 s1 vss vss npn8
XD1_04 s1 s1 vss vss npn8
XD1_05 s1 s1 vss vss npn8
XD1_06 s1 s1 vss vss npn8
XD1_07 s1 s1 vss vss npn8
XD1_08 s1 s1 vss vss npn8
XD1_09 s1 s1 vss vss npn8
XD1_10 s1 s1 vss vss npn8
XD1_11 s1 s1 vss vss npn8
XD1_12 s1 s1 vss vss npn8
XD2_01 s2 s2 s1 vss npn8
XD2_02 s2 s2 s1 vss npn8
XD2_03 s2 s2 s1 vss npn8
XD2_04 s2 s2 s1 vss npn8
XD2_05 s2 s2 s1 vss npn8
XD2_06 s2 s2 s1 vss npn8
XD2_07 s2 s2 s1 vss npn8
XD2_08 s2 s2 s1 vss npn8
XD2_09 s2 s2 s1 vss npn8
XD2_10 s2 s2 s1 vss npn8
XD2_11 s2 s2 s1 vss npn8
XD2_12 s2 s2 s1 vss npn8
XD3_01 i03 i03 s2 vss npn8
XD3_02 i03 i03 s2 vss npn8
XD3_03 i03 i03 s2 vss npn8
XD3_04 i03 i03 s2 vss npn8
XD3_05 i03 i03 s2 vss npn8
XD3_06 i03 i03 s2 vss npn8
XD3_07 i03 i03 s2 vss npn8
XD3_08 i03 i03 s2 vss npn8
XD3_09 i03 i03 s2 vss npn8
XD3_10 i03 i03 s2 vss npn8
XD3_11 i03 i03 s2 vss npn8
XD3_12 i03 i03 s2 vss npn8
XTa_01 cta i03 xh vss npn8
XTa_02 cta i03 xh vss npn8
XTa_03 cta i03 xh vss npn8
XTa_04 cta i03 xh vss npn8
XTa_05 cta i03 xh vss npn8
XTa_06 cta i03 xh vss npn8
XTa_07 cta i03 xh vss npn8
XTa_08 cta i03 xh vss npn8
XTa_09 cta i03 xh vss npn8
XTa_10 cta i03 xh vss npn8
XTa_11 cta i03 xh vss npn8
XTa_12 cta i03 xh vss npn8
XF_01 cf xh xl vss npn8
XF_02 cf xh xl vss npn8
XF_03 cf xh xl vss npn8
XF_04 cf xh xl vss npn8
XF_05 cf xh xl vss npn8
XF_06 cf xh xl vss npn8
XF_07 cf xh xl vss npn8
XF_08 cf xh xl vss npn8
XF_09 cf xh xl vss npn8
XF_10 cf xh xl vss npn8
XF_11 cf xh xl vss npn8
XF_12 cf xh xl vss npn8
* Tf sinks F's emitter current as a copy of D1, so D1's noise cancels in the
* loop and the stack current's noise enters u1 twice instead of three times.
XTf_01 xl s1 vss vss npn8
XTf_02 xl s1 vss vss npn8
XTf_03 xl s1 vss vss npn8
XTf_04 xl s1 vss vss npn8
XTf_05 xl s1 vss vss npn8
XTf_06 xl s1 vss vss npn8
XTf_07 xl s1 vss vss npn8
XTf_08 xl s1 vss vss npn8
XTf_09 xl s1 vss vss npn8
XTf_10 xl s1 vss vss npn8
XTf_11 xl s1 vss vss npn8
XTf_12 xl s1 vss vss npn8
XTx_01 n1 xl vss vss npn8
XTx_02 n1 xl vss vss npn8
XTx_03 n1 xl vss vss npn8
XTx_04 n1 xl vss vss npn8
XTx_05 n1 xl vss vss npn8
XTx_06 n1 xl vss vss npn8
XTx_07 n1 xl vss vss npn8
XTx_08 n1 xl vss vss npn8
XTx_09 n1 xl vss vss npn8
XTx_10 n1 xl vss vss npn8
XTx_11 n1 xl vss vss npn8
XTx_12 n1 xl vss vss npn8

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
