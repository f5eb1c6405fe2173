* Trim DAC, master current k Iref/2 with k = 0.70 + 0.60 code/31
.subckt dac vdd vss iref b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 i01 i02 i03 id iu hold_b en

* Every nmos copy is built from 1u/8u fingers, one finger per LSB (Iref 0.3/31 = 0.194 uA).
* The master runs at a sixth of the core current to save supply current. Its noise
* and the array's sit under the copy gate filter once calibration is idle.
* bb4..bb0 are left unconnected because an unselected bit is simply opened.

* input diode
* 31/0.3 = 103.3 fingers, cascoded so its VDS matches every copy
* iref is the cascode's gate and XRin drops 0.64 V (32 kohm) to ngate, so the
* cascode forms together with iref at power-up.
XRin iref ngate vss rppd w=1u l=123u b=0
XMNin nin ngate vss vss sg13_hv_nmos w=103.3u l=8u ng=104 ad=35.1p as=35.1p pd=209u ps=209u
XMCin ngate iref nin vss sg13_hv_nmos w=103.3u l=1u ng=104 ad=35.1p as=35.1p pd=209u ps=209u

* fixed part, k = 0.70
* 2 x 0.70 x 31/1.2 = 36.17 fingers, so the array sinks k Iref/2
XMNfix nfix ngate vss vss sg13_hv_nmos w=36.17u l=8u ng=36 ad=12.3p as=12.3p pd=73.02u ps=73.02u
XMCfix gline iref nfix vss sg13_hv_nmos w=36.17u l=1u ng=36 ad=12.3p as=12.3p pd=73.02u ps=73.02u

* trim bits
* 2^n fingers each. The switch sits below the cascode, where it sees the full vdd gate drive.
XMNb0 nb0 ngate vss vss sg13_hv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSb0 sb0 b0 nb0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMCb0 gline iref sb0 vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

XMNb1 nb1 ngate vss vss sg13_hv_nmos w=2u l=8u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSb1 sb1 b1 nb1 vss sg13_hv_nmos w=2u l=0.45u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMCb1 gline iref sb1 vss sg13_hv_nmos w=2u l=1u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XMNb2 nb2 ngate vss vss sg13_hv_nmos w=4u l=8u ng=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSb2 sb2 b2 nb2 vss sg13_hv_nmos w=4u l=0.45u ng=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMCb2 gline iref sb2 vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u

XMNb3 nb3 ngate vss vss sg13_hv_nmos w=8u l=8u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMSb3 sb3 b3 nb3 vss sg13_hv_nmos w=8u l=0.45u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMCb3 gline iref sb3 vss sg13_hv_nmos w=8u l=1u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u

XMNb4 nb4 ngate vss vss sg13_hv_nmos w=16u l=8u ng=16 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMSb4 sb4 b4 nb4 vss sg13_hv_nmos w=16u l=0.45u ng=16 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMCb4 gline iref sb4 vss sg13_hv_nmos w=16u l=1u ng=16 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* master, 10 uA at k = 1
* the same device and 12.5 kohm degeneration as the id copy, 0.13 V drop
XRm vdd sm vss rppd w=2u l=96u b=0
XMPm dm gline sm vdd sg13_hv_pmos w=20u l=2u ng=2 ad=6.8p as=6.8p pd=40.7u ps=40.7u
XMPcm gline vcasp dm vdd sg13_hv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=40.7u ps=40.7u

* output copies
* i01, i02 and i03 are six times the master (60 uA at k = 1), id equals it for
* the sink master, iu is four times it for the vl rail.
* id sits on gline, not glf, so the core's sinks come on before I02 reaches n2.
XRi01 vdd si01 vss rppd w=3u l=24u b=0
XMPi01 di01 glf si01 vdd sg13_hv_pmos w=120u l=2u ng=12 ad=40.8p as=40.8p pd=240.7u ps=240.7u
XMPci01 i01 vcasp di01 vdd sg13_hv_pmos w=120u l=1u ng=12 ad=40.8p as=40.8p pd=240.7u ps=240.7u

XRi02 vdd si02 vss rppd w=3u l=24u b=0
XMPi02 di02 glf si02 vdd sg13_hv_pmos w=120u l=2u ng=12 ad=40.8p as=40.8p pd=240.7u ps=240.7u
XMPci02 i02 vcasp di02 vdd sg13_hv_pmos w=120u l=1u ng=12 ad=40.8p as=40.8p pd=240.7u ps=240.7u

XRi03 vdd si03 vss rppd w=3u l=24u b=0
XMPi03 di03 glf si03 vdd sg13_hv_pmos w=120u l=2u ng=12 ad=40.8p as=40.8p pd=240.7u ps=240.7u
XMPci03 i03 vcasp di03 vdd sg13_hv_pmos w=120u l=1u ng=12 ad=40.8p as=40.8p pd=240.7u ps=240.7u

XRid vdd sid vss rppd w=2u l=96u b=0
XMPid did gline sid vdd sg13_hv_pmos w=20u l=2u ng=2 ad=6.8p as=6.8p pd=40.7u ps=40.7u
XMPcid id vcasp did vdd sg13_hv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=40.7u ps=40.7u

XRiu vdd siu vss rppd w=2u l=24u b=0
XMPiu diu glf siu vdd sg13_hv_pmos w=80u l=2u ng=8 ad=27.2p as=27.2p pd=160.7u ps=160.7u
XMPciu iu vcasp diu vdd sg13_hv_pmos w=80u l=1u ng=8 ad=27.2p as=27.2p pd=160.7u ps=160.7u

* start-up feed of the u1 stack, off once en rises
* The copies reach the core 1.5 to 3 us after the sinks, and the 96-unit D1 to
* D3 stack charges slowly on its own. Until then Q2 pulls xh to vss while the
* cascodes already hold cta and cf up, which put 1.59 V on Ta at slow_cold.
* A quarter of the master from the fast gate line keeps the stack up early.
XMPst dst gline vdd vdd sg13_hv_pmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
XMSst i03 en dst vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u

* copy gate filter, 40 kHz, shorted while hold_b is low (calibration) so the copies follow the code.
* It keeps the noise of iref, the finger array and the master off every copy but id.
XRgf gline glf vss rppd w=0.5u l=770u b=0
XCgf glf vdd cap_cmim w=81.6u l=81.6u
XMgf gline hold_b glf vdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
* slow short until en
* Until en (the PTAT's ok) rises, glf follows gline through 150 kohm, 1.5 us
* behind, so the core's sinks come on before the copies.
XMgw gline en ngw vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XRgw ngw glf vss rppd w=0.5u l=290u b=0

* cascode bias
* The leg runs at Iref/16. The 1u/8u pmos diode sets vcasp low enough that the
* degenerated sources keep 0.24 V across them at code 31 and slow_cold.
XMNbias vcasp ngate vss vss sg13_hv_nmos w=6.44u l=8u ng=1 ad=2.19p as=2.19p pd=13.6u ps=13.6u
XMPbias vcasp vcasp vdd vdd sg13_hv_pmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1 pF holds vcasp through a code step. It returns to vss so that the pmos
* cascodes are already on when the master starts.
XCvcasp vcasp vss cap_cmim w=25.8u l=25.8u

* wire estimates
Cw_gline gline vss 20f
Cw_vcasp vcasp vss 10f
Cw_ngate ngate vss 10f
Cw_iref iref vss 5f
Cw_ngw ngw vss 5f
Cw_dst dst vss 5f
* finger array, the nodes under the cascodes
Cw_nin nin vss 5f
Cw_nfix nfix vss 5f
Cw_nb0 nb0 vss 2f
Cw_nb1 nb1 vss 2f
Cw_nb2 nb2 vss 2f
Cw_nb3 nb3 vss 3f
Cw_nb4 nb4 vss 4f
Cw_sb0 sb0 vss 2f
Cw_sb1 sb1 vss 2f
Cw_sb2 sb2 vss 2f
Cw_sb3 sb3 vss 3f
Cw_sb4 sb4 vss 4f
.ends
