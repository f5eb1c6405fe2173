* PTAT bias: 1:8 delta-VBE core, cascoded current outputs, bias_ok
* Every npn13G2 has selft=0, as in the biquad: the kit's thermal node stalls
* the solver near zero current, and no unit here dissipates more than 30 uW.

.subckt ptat vdd vddd vss cal_en iref icas ithr icmp bias_ok ok
Xcore vdd vddd vss cal_en iref icas ithr icmp bias_ok ok pgate pgate ptat_core
.ends ptat

* gate_in carries every mirror gate except the diode side, gate_out is the
* diode node. ptat ties them together, and the loop-gain bench breaks them.
.subckt ptat_core vdd vddd vss cal_en iref icas ithr icmp bias_ok ok gate_in gate_out

* pmos mirror, 16 fingers of 0.5u/2u at 1.25 uA each
* 20 uA at VSG near 1.2 V, long enough for 1:1 copies at every corner
XMP1 a1 gate_in vdd vdd sg13_hv_pmos w=8u l=2u ng=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPC1 base pcas a1 vdd sg13_hv_pmos w=8u l=1u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMP2 a2 gate_out vdd vdd sg13_hv_pmos w=8u l=2u ng=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPC2 gate_out pcas a2 vdd sg13_hv_pmos w=8u l=1u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Q2 collector cascode, wide so that VGS sits near threshold
* Its gate ncasq sits on ncas plus the drop of XRQ, which keeps Q2 at 0.5 V
* or more when hot at 3.0 V. On ncas alone Q2 had 0.33 V there, with its
* base-collector junction forward biased.
XMNC2 gate_out ncasq c2 vss sg13_hv_nmos w=40u l=1u ng=8 ad=13.6p as=13.6p pd=80.68u ps=80.68u

* 1:8 pair, 16 against 128 units
* The 144 units are placed as a 12 by 12 common-centroid array of 3 by 3
* groups, each group holding one Q1 unit in its centre and eight Q2 units.
XQ1_0 base base vss vss npn13G2 Nx=1 selft=0
XQ2_0_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_0_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_0_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_0_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_0_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_0_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_0_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_0_7 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ1_1 base base vss vss npn13G2 Nx=1 selft=0
XQ2_1_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_1_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_1_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_1_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_1_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_1_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_1_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_1_7 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ1_2 base base vss vss npn13G2 Nx=1 selft=0
XQ2_2_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_2_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_2_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_2_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_2_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_2_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_2_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_2_7 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ1_3 base base vss vss npn13G2 Nx=1 selft=0
XQ2_3_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_3_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_3_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_3_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_3_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_3_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_3_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_3_7 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ1_4 base base vss vss npn13G2 Nx=1 selft=0
XQ2_4_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_4_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_4_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_4_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_4_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_4_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_4_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_4_7 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ1_5 base base vss vss npn13G2 Nx=1 selft=0
XQ2_5_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_5_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_5_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_5_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_5_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_5_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_5_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_5_7 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ1_6 base base vss vss npn13G2 Nx=1 selft=0
XQ2_6_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_6_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_6_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_6_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_6_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_6_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_6_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_6_7 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ1_7 base base vss vss npn13G2 Nx=1 selft=0
XQ2_7_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_7_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_7_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_7_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_7_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_7_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_7_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_7_7 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ1_8 base base vss vss npn13G2 Nx=1 selft=0
XQ2_8_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_8_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_8_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_8_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_8_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_8_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_8_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_8_7 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ1_9 base base vss vss npn13G2 Nx=1 selft=0
XQ2_9_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_9_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_9_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_9_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_9_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_9_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_9_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_9_7 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ1_10 base base vss vss npn13G2 Nx=1 selft=0
XQ2_10_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_10_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_10_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_10_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_10_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_10_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_10_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_10_7 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ1_11 base base vss vss npn13G2 Nx=1 selft=0
XQ2_11_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_11_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_11_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_11_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_11_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_11_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_11_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_11_7 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ1_12 base base vss vss npn13G2 Nx=1 selft=0
XQ2_12_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_12_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_12_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_12_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_12_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_12_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_12_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_12_7 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ1_13 base base vss vss npn13G2 Nx=1 selft=0
XQ2_13_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_13_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_13_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_13_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_13_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_13_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_13_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_13_7 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ1_14 base base vss vss npn13G2 Nx=1 selft=0
XQ2_14_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_14_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_14_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_14_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_14_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_14_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_14_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_14_7 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ1_15 base base vss vss npn13G2 Nx=1 selft=0
XQ2_15_0 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_15_1 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_15_2 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_15_3 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_15_4 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_15_5 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_15_6 c2 base e2 vss npn13G2 Nx=1 selft=0
XQ2_15_7 c2 base e2 vss npn13G2 Nx=1 selft=0

* Rptat, 5 series units of rppd w=2u l=4u (about 552 ohm each at typ)
* Rthr in calramp is 73 of the same unit (14.6 x Rptat).
XRPTAT1 e2 rptat1 vss rppd w=2u l=4u b=0
XRPTAT2 rptat1 rptat2 vss rppd w=2u l=4u b=0
XRPTAT3 rptat2 rptat3 vss rppd w=2u l=4u b=0
XRPTAT4 rptat3 rptat4 vss rppd w=2u l=4u b=0
XRPTAT5 rptat4 vss vss rppd w=2u l=4u b=0

* output sources
XMP_iref s_iref gate_in vdd vdd sg13_hv_pmos w=8u l=2u ng=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPC_iref iref pcas s_iref vdd sg13_hv_pmos w=8u l=1u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMP_icas s_icas gate_in vdd vdd sg13_hv_pmos w=8u l=2u ng=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPC_icas icas pcas s_icas vdd sg13_hv_pmos w=8u l=1u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMP_ithr s_ithr gate_in vdd vdd sg13_hv_pmos w=8u l=2u ng=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPC_ithr ithr pcas_en s_ithr vdd sg13_hv_pmos w=8u l=1u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMP_icmp s_icmp gate_in vdd vdd sg13_hv_pmos w=8u l=2u ng=16 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPC_icmp icmp pcas_en s_icmp vdd sg13_hv_pmos w=8u l=1u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* calibration enable
* The ithr and icmp cascodes are switched at their gates, so no switch
* sits in the current path and ithr stays a 1:1 copy.
XMINV_P cal_enb cal_en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMINV_N cal_enb cal_en vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSW_P pcas_en cal_enb pcas vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSW_N pcas_en cal_en pcas vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMOFF pcas_en cal_en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pmos cascode bias, 1.25 uA from a Q1 copy
* l=5u puts pcas about 1.56 V below vdd, 0.4 V of VSD for the mirror
XMPB pcas pcas vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNCB pcas ncas cb vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XQB cb base vss vss npn13G2 Nx=1 selft=0

* two-VBE cascode line
* 10 fingers of 0.5u/20u, about 1.1 uA
XMPREP rtop gate_in vdd vdd sg13_hv_pmos w=5u l=20u ng=10 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XQR1 rtop rtop ncas vss npn13G2 Nx=1 selft=0
XQR2 ncas ncas rlow vss npn13G2 Nx=1 selft=0
XQR3 rlow rlow vss vss npn13G2 Nx=1 selft=0

* Q2 cascode gate, ncas plus 0.25 to 0.5 V
* XRQ is fed from a long PMOS with its gate on vss rather than from a mirror
* copy. A copy of gate_in carries the loop onto Q2's collector, and it raised
* the peak loop gain from -9.3 to about -2.7 dB.
XMPQ ncasq vss vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRQ ncasq ncas vss rppd w=0.5u l=300u b=0

* supply detector
* Node sup is a replica of the i03 stack, three VBE of diodes at 1.25 uA a
* unit. vlow is high while vdd is below sup plus the PTAT drop across XRP1 to
* XRP4, which covers the dac's own headroom and the VBE that the replica's
* units lose against D1 to D3 at eight times their current density.
* bias_ok rises at 2.93 V at slow_cold, 2.89 V at tt and 2.86 V at fast_hot,
* 50 to 80 mV above where it falls. The biquad's gain leaves its 3.0 V value
* by 1% near 2.88 V (slow_cold) and 2.81 V (fast_hot), because the cascode
* gate stack runs against vdd there, so the trip is placed between that and
* 3.0 V.
XMPSUP sup gate_in vdd vdd sg13_hv_pmos w=4u l=8u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XQU3_0 sup sup u2 vss npn13G2 Nx=1 selft=0
XQU3_1 sup sup u2 vss npn13G2 Nx=1 selft=0
XQU2_0 u2 u2 u1 vss npn13G2 Nx=1 selft=0
XQU2_1 u2 u2 u1 vss npn13G2 Nx=1 selft=0
XQU1_0 u1 u1 vss vss npn13G2 Nx=1 selft=0
XQU1_1 u1 u1 vss vss npn13G2 Nx=1 selft=0

* reference below vdd
* The trip follows the current through XRP1 to XRP4, so it comes from large
* long devices, and every nbias device has l=16u. At slow_cold the core mirror
* sits in triode on 0.19 to 0.30 V of VSD, set by pcas and so by XQB's area,
* and a copy without a cascode follows pcas rather than Iptat (13% more current
* in one mismatch sample). XMPCIP holds XMPIP on pcas as well, and at w=0.7u
* the copy does not follow pcas. With 0.5u or 1u it moves by -2.5% or +3% for
* 40 mV less VSD in the core mirror.
XMPIP s_nbias gate_in vdd vdd sg13_hv_pmos w=4u l=8u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPCIP nbias pcas s_nbias vdd sg13_hv_pmos w=0.7u l=1u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMNIP nbias nbias vss vss sg13_hv_nmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRP1 vdd rp1 vss rppd w=0.5u l=99u b=0
XRP2 rp1 rp2 vss rppd w=0.5u l=99u b=0
XRP3 rp2 rp3 vss rppd w=0.5u l=99u b=0
XRP4 rp3 sref vss rppd w=0.5u l=99u b=0
XMNP sref nbias vss vss sg13_hv_nmos w=8u l=16u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* comparator, sup against sref
XMNT stail nbias vss vss sg13_hv_nmos w=2u l=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNA cmpa sref stail vss sg13_hv_nmos w=16u l=2u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNB cmpo sup stail vss sg13_hv_nmos w=16u l=2u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPLA cmpa cmpa vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPLB cmpo cmpa vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPO vlow cmpo vdd vdd sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNO vlow nbias vss vss sg13_hv_nmos w=2u l=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* hysteresis, 53 mV at slow_cold and 80 mV at fast_hot
* While vlow is high, 0.3 uA more through XRP lowers sref.
XMNH sref vlow hys vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNHS hys nbias vss vss sg13_hv_nmos w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* vlow filter, about 10 ns
XRF vlow vlowf vss rppd w=0.5u l=200u b=0
XCF vlowf vss cap_cmim w=8u l=8u

* Iptat level check
* A 1:2 pair on 1/16 copies with 16 x Rptat trips at ln(2)/ln(8), a third of
* the final Iptat, far from the final state whatever the pair's mismatch.
* Node iok rises above the trip.
XMPDA da gate_in vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPDB iok gate_in vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNCD iok ncas cd vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XQDA0 da da vss vss npn13G2 Nx=1 selft=0
XQDA1 da da vss vss npn13G2 Nx=1 selft=0
XQDA2 da da vss vss npn13G2 Nx=1 selft=0
XQDA3 da da vss vss npn13G2 Nx=1 selft=0
XQDB0 cd da ed vss npn13G2 Nx=1 selft=0
XQDB1 cd da ed vss npn13G2 Nx=1 selft=0
XQDB2 cd da ed vss npn13G2 Nx=1 selft=0
XQDB3 cd da ed vss npn13G2 Nx=1 selft=0
XQDB4 cd da ed vss npn13G2 Nx=1 selft=0
XQDB5 cd da ed vss npn13G2 Nx=1 selft=0
XQDB6 cd da ed vss npn13G2 Nx=1 selft=0
XQDB7 cd da ed vss npn13G2 Nx=1 selft=0
XRDET1 ed rdet1 vss rppd w=2u l=4u b=0
XRDET2 rdet1 rdet2 vss rppd w=2u l=4u b=0
XRDET3 rdet2 rdet3 vss rppd w=2u l=4u b=0
XRDET4 rdet3 rdet4 vss rppd w=2u l=4u b=0
XRDET5 rdet4 rdet5 vss rppd w=2u l=4u b=0
XRDET6 rdet5 rdet6 vss rppd w=2u l=4u b=0
XRDET7 rdet6 rdet7 vss rppd w=2u l=4u b=0
XRDET8 rdet7 rdet8 vss rppd w=2u l=4u b=0
XRDET9 rdet8 rdet9 vss rppd w=2u l=4u b=0
XRDET10 rdet9 rdet10 vss rppd w=2u l=4u b=0
XRDET11 rdet10 rdet11 vss rppd w=2u l=4u b=0
XRDET12 rdet11 rdet12 vss rppd w=2u l=4u b=0
XRDET13 rdet12 rdet13 vss rppd w=2u l=4u b=0
XRDET14 rdet13 rdet14 vss rppd w=2u l=4u b=0
XRDET15 rdet14 rdet15 vss rppd w=2u l=4u b=0
XRDET16 rdet15 rdet16 vss rppd w=2u l=4u b=0
XRDET17 rdet16 rdet17 vss rppd w=2u l=4u b=0
XRDET18 rdet17 rdet18 vss rppd w=2u l=4u b=0
XRDET19 rdet18 rdet19 vss rppd w=2u l=4u b=0
XRDET20 rdet19 rdet20 vss rppd w=2u l=4u b=0
XRDET21 rdet20 rdet21 vss rppd w=2u l=4u b=0
XRDET22 rdet21 rdet22 vss rppd w=2u l=4u b=0
XRDET23 rdet22 rdet23 vss rppd w=2u l=4u b=0
XRDET24 rdet23 rdet24 vss rppd w=2u l=4u b=0
XRDET25 rdet24 rdet25 vss rppd w=2u l=4u b=0
XRDET26 rdet25 rdet26 vss rppd w=2u l=4u b=0
XRDET27 rdet26 rdet27 vss rppd w=2u l=4u b=0
XRDET28 rdet27 rdet28 vss rppd w=2u l=4u b=0
XRDET29 rdet28 rdet29 vss rppd w=2u l=4u b=0
XRDET30 rdet29 rdet30 vss rppd w=2u l=4u b=0
XRDET31 rdet30 rdet31 vss rppd w=2u l=4u b=0
XRDET32 rdet31 rdet32 vss rppd w=2u l=4u b=0
XRDET33 rdet32 rdet33 vss rppd w=2u l=4u b=0
XRDET34 rdet33 rdet34 vss rppd w=2u l=4u b=0
XRDET35 rdet34 rdet35 vss rppd w=2u l=4u b=0
XRDET36 rdet35 rdet36 vss rppd w=2u l=4u b=0
XRDET37 rdet36 rdet37 vss rppd w=2u l=4u b=0
XRDET38 rdet37 rdet38 vss rppd w=2u l=4u b=0
XRDET39 rdet38 rdet39 vss rppd w=2u l=4u b=0
XRDET40 rdet39 rdet40 vss rppd w=2u l=4u b=0
XRDET41 rdet40 rdet41 vss rppd w=2u l=4u b=0
XRDET42 rdet41 rdet42 vss rppd w=2u l=4u b=0
XRDET43 rdet42 rdet43 vss rppd w=2u l=4u b=0
XRDET44 rdet43 rdet44 vss rppd w=2u l=4u b=0
XRDET45 rdet44 rdet45 vss rppd w=2u l=4u b=0
XRDET46 rdet45 rdet46 vss rppd w=2u l=4u b=0
XRDET47 rdet46 rdet47 vss rppd w=2u l=4u b=0
XRDET48 rdet47 rdet48 vss rppd w=2u l=4u b=0
XRDET49 rdet48 rdet49 vss rppd w=2u l=4u b=0
XRDET50 rdet49 rdet50 vss rppd w=2u l=4u b=0
XRDET51 rdet50 rdet51 vss rppd w=2u l=4u b=0
XRDET52 rdet51 rdet52 vss rppd w=2u l=4u b=0
XRDET53 rdet52 rdet53 vss rppd w=2u l=4u b=0
XRDET54 rdet53 rdet54 vss rppd w=2u l=4u b=0
XRDET55 rdet54 rdet55 vss rppd w=2u l=4u b=0
XRDET56 rdet55 rdet56 vss rppd w=2u l=4u b=0
XRDET57 rdet56 rdet57 vss rppd w=2u l=4u b=0
XRDET58 rdet57 rdet58 vss rppd w=2u l=4u b=0
XRDET59 rdet58 rdet59 vss rppd w=2u l=4u b=0
XRDET60 rdet59 rdet60 vss rppd w=2u l=4u b=0
XRDET61 rdet60 rdet61 vss rppd w=2u l=4u b=0
XRDET62 rdet61 rdet62 vss rppd w=2u l=4u b=0
XRDET63 rdet62 rdet63 vss rppd w=2u l=4u b=0
XRDET64 rdet63 rdet64 vss rppd w=2u l=4u b=0
XRDET65 rdet64 rdet65 vss rppd w=2u l=4u b=0
XRDET66 rdet65 rdet66 vss rppd w=2u l=4u b=0
XRDET67 rdet66 rdet67 vss rppd w=2u l=4u b=0
XRDET68 rdet67 rdet68 vss rppd w=2u l=4u b=0
XRDET69 rdet68 rdet69 vss rppd w=2u l=4u b=0
XRDET70 rdet69 rdet70 vss rppd w=2u l=4u b=0
XRDET71 rdet70 rdet71 vss rppd w=2u l=4u b=0
XRDET72 rdet71 rdet72 vss rppd w=2u l=4u b=0
XRDET73 rdet72 rdet73 vss rppd w=2u l=4u b=0
XRDET74 rdet73 rdet74 vss rppd w=2u l=4u b=0
XRDET75 rdet74 rdet75 vss rppd w=2u l=4u b=0
XRDET76 rdet75 rdet76 vss rppd w=2u l=4u b=0
XRDET77 rdet76 rdet77 vss rppd w=2u l=4u b=0
XRDET78 rdet77 rdet78 vss rppd w=2u l=4u b=0
XRDET79 rdet78 rdet79 vss rppd w=2u l=4u b=0
XRDET80 rdet79 vss vss rppd w=2u l=4u b=0

* start-up leg
* XMPS and XMPSC copy four units of the Q1 branch, gate and cascode alike,
* and pull run up against the leak XMNL1 to XMNL4. While the branch is off,
* start is high and pulls the diode node and pcas down. Once the branch
* carries a quarter to a third of its final current, run rises to within
* 0.1 V of vdd and start sits at vss, so XMNI1 and XMNI2 are cut off at
* VGS = 0 and nothing of the leg is in saturation or in the loop. A Q1 copy
* in this place sat in deep saturation on its leak and stopped mismatch
* transients with 'timestep too small'. The copy carries the cascode because
* a mirror gate that is on with pcas near vdd leaves the core at zero current.
XMPS sense gate_in vdd vdd sg13_hv_pmos w=2u l=2u ng=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPSC run pcas sense vdd sg13_hv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* leak, about 0.4 uA at the operating point
* While start is high XMNLS shorts three of the four, for about 1.5 uA at
* full vdd. The long stack alone fell to 0.07 uA at 2.5 V on a 10 us ramp,
* and start let go at 4% of the final current.
XMNL1 run vdd leak1 vss sg13_hv_nmos w=0.5u l=100u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNL2 leak1 vdd leak2 vss sg13_hv_nmos w=0.5u l=100u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNL3 leak2 vdd leak3 vss sg13_hv_nmos w=0.5u l=100u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNL4 leak3 vdd vss vss sg13_hv_nmos w=0.5u l=100u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNLS leak1 start vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 50 fF on run, or the copy's drain junctions lift run with a fast vdd ramp
XCRUN run vss cap_cmim w=5.8u l=5.8u

* inverter, trip well above vdd/2
* XMSI_NB holds start high until nbias is up. The nbias gates charge about
* 1 us after the core runs, vlow reads a good supply until then, and bias_ok
* pulsed at 1.44 V on the fast_hot 10 us ramp without it.
XMSI_P start run vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSI_N start run release vss sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSI_NB release nbias vss vss sg13_hv_nmos w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

XMNI1 gate_out start vss vss sg13_hv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNI2 pcas start vss vss sg13_hv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bias_ok logic at vdd level
XMIB_P iokb iok vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIB_N iokb iok vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ok = nor(iokb, vlowf, start), pseudo-NMOS so that no stack node floats
XMPOK ok gate_in vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNOR_N1 ok iokb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNOR_N2 ok vlowf vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNOR_N3 ok start vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* level down to vddd
* okb is pulled up by a weak load from vddd, so bias_ok stays low while
* vdd is too low to drive the hv logic. The pull-down also needs iok, whose
* source is off until the core runs.
XMLD1 okb vss vddd vddd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* okb must follow vddd up before the weak load can, or bias_ok follows vddd
XCOKB vddd okb cap_cmim w=6u l=6u
XMPD1 okb ok pd vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPD2 pd iok vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* output inverter, long devices to slow the bias_ok edge
* With l=0.13u some supply sweeps stopped at a bias_ok edge with 'timestep
* too small' in the core's npn13G2 units.
XMOUT_P bias_ok okb vddd vddd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMOUT_N bias_ok okb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* loop compensation, 0.5 pF on each cascode line and 1 pF on the diode node
* The cascode lines follow the loop through their slow bias legs, and
* without these the loop gain peaks above 0 dB near 100 MHz.
XCPCAS vdd pcas cap_cmim w=18.3u l=18.3u
XCGATE vdd gate_out cap_cmim w=25.8u l=25.8u
XCNCAS ncas vss cap_cmim w=18.3u l=18.3u

* wire estimates
Cw_gate_in gate_in vss 20f
Cw_gate_out gate_out vss 10f
Cw_base base vss 20f
Cw_pcas pcas vss 10f
Cw_ncas ncas vss 10f
Cw_e2 e2 vss 10f
Cw_iok iok vss 5f
Cw_start start vss 5f
Cw_okb okb vss 5f
Cw_ncasq ncasq vss 5f
Cw_sup sup vss 5f
Cw_sref sref vss 5f
Cw_cmpo cmpo vss 5f
Cw_vlow vlow vss 5f
* short local nodes, about 5 fF each
Cw_run run vss 5f
Cw_sense sense vss 2f
Cw_release release vss 2f
Cw_leak1 leak1 vss 2f
Cw_leak2 leak2 vss 2f
Cw_leak3 leak3 vss 2f
Cw_cb cb vss 5f
Cw_cd cd vss 5f
Cw_c2 c2 vss 10f
Cw_da da vss 5f
Cw_ed ed vss 5f
Cw_rtop rtop vss 5f
Cw_rlow rlow vss 5f
Cw_u1 u1 vss 5f
Cw_u2 u2 vss 5f
Cw_a1 a1 vss 5f
Cw_a2 a2 vss 5f
Cw_s_iref s_iref vss 5f
Cw_s_icas s_icas vss 5f
Cw_s_ithr s_ithr vss 5f
Cw_s_icmp s_icmp vss 5f
Cw_nbias nbias vss 5f
Cw_s_nbias s_nbias vss 5f
Cw_stail stail vss 5f
Cw_cmpa cmpa vss 5f
Cw_hys hys vss 5f
Cw_iokb iokb vss 5f
Cw_pd pd vss 5f
Cw_cal_enb cal_enb vss 5f
Cw_pcas_en pcas_en vss 5f
.ends ptat_core
