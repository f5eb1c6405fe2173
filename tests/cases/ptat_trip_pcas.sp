ptat supply detector: rising trip against a shift of the core's cascode line

* vdd rises in 10 us, holds, falls to 2.7 V so that bias_ok drops, and climbs
* back to 3.1 V at 10 mV/us.
Vsup vdd 0 pwl(0 0 10u 3.3 20u 3.3 30u 2.7 70u 3.1)
Vsupd vddd 0 pwl(0 0 5u {vddd})

X1 vdd vddd 0 0 iref icas ithr icmp bias_ok ok ptat
Vsense iref dacin 0
X2 vdd 0 dacin vdd 0 0 0 0 0 vdd vdd vdd vdd i01 i02 i03 id iu vdd vdd dac

* next-stage loads
XMCAS icas icas 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Vthr ithr 0 0.9
Vcmp icmp 0 0.9
V01 i01 0 pwl(0 0 10u 1.5)
V02 i02 0 pwl(0 0 10u 1.5)
V03 i03 0 pwl(0 0 10u 1.5)
Vd id 0 pwl(0 0 10u 1.5)
Vu iu 0 pwl(0 0 10u 1.5)
Cload bias_ok 0 10f
Vhalf half 0 {vddd/2}

* pcas shift
* A current drawn from pcas lowers it and gives the core mirror more VSD, as
* the area of the single-unit XQB does in a mismatch sample (26 mV sigma at
* slow_cold). At slow_cold the sweep covers 0.20 to 0.31 V of VSD, over which
* the rising trip moved by 97 mV with an uncascoded XMPIP and by 17 mV with
* the cascoded one.
Ipcas x1.xcore.pcas 0 dc 0

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(bias_ok) v(half) v(x1.xcore.a1)
foreach draw -0.2u -0.1u 0 0.1u 0.2u
  alter ipcas dc = $draw
  tran 10n 70u 0 20n uic
  meas tran t_rise when v(bias_ok)=v(half) rise=1 td=30u
  meas tran vdd_rise find v(vdd) at=t_rise
  let vsd = v(vdd) - v(x1.xcore.a1)
  meas tran vsd_mirror find vsd at=19u
  echo "pcas draw $draw A"
  print vdd_rise vsd_mirror
end
.endc

.end
