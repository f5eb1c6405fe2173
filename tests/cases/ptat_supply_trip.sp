ptat supply detector: bias_ok trip points on a slow vdd triangle, with the dac as load

* vdd rises in 10 us, holds, falls at 10 mV/us to 2.4 V and climbs back to 3.3 V.
Vsup vdd 0 pwl(0 0 10u 3.3 20u 3.3 110u 2.4 200u 3.3)
Vsupd vddd 0 pwl(0 0 5u {vddd})

X1 vdd vddd 0 0 iref icas ithr icmp bias_ok ok ptat
Vsense iref dacin 0
X2 vdd 0 dacin vdd 0 0 0 0 0 vdd vdd vdd vdd i01 i02 i03 id iu vdd vdd dac

* next-stage loads
XMCAS icas icas 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Vthr ithr 0 0.9
Vcmp icmp 0 0.9
* The output levels ramp with vdd. Held at 1.5 V from the start, they forward
* bias the dac's output junctions and the run stops at once.
V01 i01 0 pwl(0 0 10u 1.5)
V02 i02 0 pwl(0 0 10u 1.5)
V03 i03 0 pwl(0 0 10u 1.5)
Vd id 0 pwl(0 0 10u 1.5)
Vu iu 0 pwl(0 0 10u 1.5)
Cload bias_ok 0 10f
Vhalf half 0 {vddd/2}

* A 200 ns largest step stopped some runs at a bias_ok edge with 'timestep too
* small'. They ran through at 20 ns.
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(bias_ok) v(half) i(vsense) v(x1.xcore.c2) v(x1.xcore.e2)
tran 10n 200u 0 20n uic

meas tran t_fall when v(bias_ok)=v(half) fall=1 td=20u
meas tran t_rise when v(bias_ok)=v(half) rise=1 td=110u
meas tran vdd_fall find v(vdd) at=t_fall
meas tran vdd_rise find v(vdd) at=t_rise
let vce_q2 = v(x1.xcore.c2) - v(x1.xcore.e2)
meas tran vce_q2_3v0 find vce_q2 at=50u
meas tran iref_a find i(vsense) at=19u
let iref_ua = iref_a * 1e6
print vdd_fall vdd_rise vce_q2_3v0 iref_ua
.endc

.end
