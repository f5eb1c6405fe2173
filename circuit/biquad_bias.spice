* Mamelo biquad bias: collector cascodes, sinks, vl rail, cascode gate stack, ramp copy
.subckt biquad_bias vdd vss iout id iu icas cal_en ok filt_b icopy vl c1 co cta cf n1 n2
* collector cascodes
* wide, so VGS stays near threshold: F, Q1 and Qo keep VCE near 0.5 V at slow_cold
XMc1 c1p vcg3 c1 vss sg13_hv_nmos w=40u l=0.5u ng=4 ad=13.6p as=13.6p pd=80.7u ps=80.7u
XMco iout vcg3 co vss sg13_hv_nmos w=40u l=0.5u ng=4 ad=13.6p as=13.6p pd=80.7u ps=80.7u
XMta vdd vcg4 cta vss sg13_hv_nmos w=40u l=0.5u ng=4 ad=13.6p as=13.6p pd=80.7u ps=80.7u
XMf vdd vcg3 cf vss sg13_hv_nmos w=40u l=0.5u ng=4 ad=13.6p as=13.6p pd=80.7u ps=80.7u

* sinks: master from id (k x 10 uA), copies under n1 (I01) and n2 (Id + I02)
* 30u/4u at 60 uA for flicker noise, 1.56 kohm rppd degeneration (0.1 V)
XMs0 id id sd0 vss sg13_hv_nmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
XRs0 sd0 vss vss rppd w=2u l=72u b=0
XMs1 n1 sg sd1 vss sg13_hv_nmos w=30u l=4u ng=1 ad=10.2p as=10.2p pd=60.7u ps=60.7u
XRs1 sd1 vss vss rppd w=3u l=18u b=0
XMs2a n2 sg sd2a vss sg13_hv_nmos w=30u l=4u ng=1 ad=10.2p as=10.2p pd=60.7u ps=60.7u
XRs2a sd2a vss vss rppd w=3u l=18u b=0
XMs2b n2 sg sd2b vss sg13_hv_nmos w=30u l=4u ng=1 ad=10.2p as=10.2p pd=60.7u ps=60.7u
XRs2b sd2b vss vss rppd w=3u l=18u b=0
* sink gate filter, 0.3 MHz, shorted while hold is high so the sinks follow the code.
* It must stay faster than the dac's 1.5 us slow path, so the sinks lead at power-up.
XRsg id sg vss rppd w=0.5u l=200u b=0
XCsg sg vss cap_cmim w=57.7u l=57.7u
XMsg id hold sg vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u

* filter hold
* hold shorts the sink gate filter until ok and while cal_en is high. filt_b
* shorts the dac's copy filter only while ok and cal_en are both high.
XMokp okn ok vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMokn okn ok vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
* holdb = nor(cal_en, okn), hold its inverse
XMfp1 fp cal_en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMfp2 holdb okn fp vdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMfn1 holdb cal_en vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XMfn2 holdb okn vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
XMhp hold holdb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMhn hold holdb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.7u ps=1.7u
* filt_b = nand(ok, cal_en)
XMnp1 filt_b ok vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMnp2 filt_b cal_en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMnn1 filt_b ok nn vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMnn2 nn cal_en vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u

* vl rail, its loop closed from the sense collector to the follower
Xrail vss vl iu iu vref2 vcg3 vdd vl_rail

* cascode gate stack from icas: vref2 = 2 VBE, vcg3 = 3 VBE, vcg4 = 3 VBE + VGS
XMb0 icas icas vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u
* pb leg at a quarter of icas, 5 uA
XMb1 pb icas vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMb2 pb pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMb3 vcg3 pb vdd vdd sg13_hv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
* vcg4 on its own quarter-current leg, since Mb4's body effect starves a series
* stack. vcg4 still runs out of room at slow_cold.
XMb5 vcg4 pb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMb4 vcg4 vcg4 vcg3 vss sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u
XQk3 vcg3 vcg3 vref2 vss npn13G2 Nx=1 selft=0
XQk2 vref2 vref2 vref1 vss npn13G2 Nx=1 selft=0
XQk1 vref1 vref1 vss vss npn13G2 Nx=1 selft=0
XCk2 vref2 vss cap_cmim w=10u l=10u
XCk3 vcg3 vss cap_cmim w=10u l=10u
XCk4 vcg4 vss cap_cmim w=10u l=10u

* ramp copy 2 IC1/100 = IC1/50, only while cal_en is high
* 4u/8u copy for matching, because the cutoff follows the ramp current one for one
XMcp c1p c1p vdd vdd sg13_hv_pmos w=200u l=8u ng=10 ad=68p as=68p pd=210u ps=210u
XMcq cq c1p vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u
XMcs icopy cal_en cq vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u

* wire estimates
Cw_vref2 vref2 vss 10f
Cw_vcg3 vcg3 vss 20f
Cw_vcg4 vcg4 vss 10f
Cw_iu iu vss 10f
Cw_c1p c1p vss 10f
Cw_okn okn vss 5f
Cw_hold hold vss 5f
Cw_holdb holdb vss 5f
.ends biquad_bias

* vl rail: common-base sense Qr, fed with iu from the dac, and an npn shunt
* Qs driven through the follower Mf. Qr's base sits two VBE up, so vl settles
* one VBE up and takes the input and output emitter currents without moving.
* Cvl is the loop's dominant pole and holds vl above the loop's 26 MHz
* crossover. sense and gate are one net in biquad_bias; they are separate
* ports so that the loop bench can break the loop at the follower.
.subckt vl_rail vss vl sense gate vref2 vcg3 vdd
XQra qrc vref2 vl vss npn13G2 Nx=1 selft=0
XQrb qrc vref2 vl vss npn13G2 Nx=1 selft=0
XQrc qrc vref2 vl vss npn13G2 Nx=1 selft=0
XQrd qrc vref2 vl vss npn13G2 Nx=1 selft=0
* Qr's collector cascode on the core cascodes' gate
* The dac's outputs come up before vref2 at power-up, so sense runs up while
* Qr is still off; the cascode holds Qr's collector below vcg3 - VGS.
XMrc sense vcg3 qrc vss sg13_hv_nmos w=40u l=0.6u ng=1 ad=13.6p as=13.6p pd=80.7u ps=80.7u

* sense compensation
* 13 kohm sets the loop's gain above the 4 MHz zero (with 3.1 pF) and keeps
* the pole of sense's 140 fF (dac cascode, wire, Mrc) near 85 MHz. 1 Mohm
* ends the integrator at 50 kHz, so the loop gain is 68 dB and real at dc.
XRs sense sz vss rppd w=1u l=49u b=0
XCz sz vss cap_cmim w=45.6u l=45.6u
XRp sz vss vss rhigh w=0.5u l=368u b=0

* follower, 2 uA, one VGS down to the shunt's base
* An nmos, because an npn here would see up to 1.52 V collector to emitter
* at slow_cold while the shunt's base is still low at power-up.
XMf vdd gate fb vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u
XRf fb vss vss rhigh w=0.5u l=140u b=0

* shunt, 80 uA: Qr's 40 uA and the core's emitter currents
XQsa vl fb vss vss npn13G2 Nx=1 selft=0
XQsb vl fb vss vss npn13G2 Nx=1 selft=0
XQsc vl fb vss vss npn13G2 Nx=1 selft=0
XQsd vl fb vss vss npn13G2 Nx=1 selft=0

* 200 pF, 8 ohm at 100 MHz
XCvl vl vss cap_cmim w=365u l=365u

* wire estimates
Cw_qrc qrc vss 10f
Cw_sz sz vss 20f
Cw_fb fb vss 10f
.ends vl_rail
