PTAT start-up with its dac load

* Three copies of ptat and dac run side by side in one transient from the
* zero state (uic): a 10 us vdd ramp, full vdd from t = 0, and a 1 ms ramp.

.param tslow = 1m

* 10 us ramp
Vdd_ramp vdd_ramp 0 PWL(0 0 10u {vdd})
Vddd_ramp vddd_ramp 0 PWL(0 0 5u {vddd})
Xptat_ramp vdd_ramp vddd_ramp 0 0 iref_ramp icas_ramp ithr_ramp icmp_ramp bias_ok_ramp ok_ramp ptat
Vsense_ramp iref_ramp dac_ramp 0
Xdac_ramp vdd_ramp 0 dac_ramp vdd_ramp 0 0 0 0 0 vdd_ramp vdd_ramp vdd_ramp vdd_ramp
+ i01_ramp i02_ramp i03_ramp id_ramp iu_ramp 0 vdd dac
XMCAS_ramp icas_ramp icas_ramp 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Vthr_ramp ithr_ramp 0 0.9
Vcmp_ramp icmp_ramp 0 0.9
Vout1_ramp i01_ramp 0 1.5
Vout2_ramp i02_ramp 0 1.5
Vout3_ramp i03_ramp 0 1.5
Vout4_ramp id_ramp 0 1.5
Vout5_ramp iu_ramp 0 1.5
Cload_ramp bias_ok_ramp 0 10f

* zero state at full vdd
Vdd_zero vdd_zero 0 {vdd}
Vddd_zero vddd_zero 0 {vddd}
Xptat_zero vdd_zero vddd_zero 0 0 iref_zero icas_zero ithr_zero icmp_zero bias_ok_zero ok_zero ptat
Vsense_zero iref_zero dac_zero 0
Xdac_zero vdd_zero 0 dac_zero vdd_zero 0 0 0 0 0 vdd_zero vdd_zero vdd_zero vdd_zero
+ i01_zero i02_zero i03_zero id_zero iu_zero 0 vdd dac
XMCAS_zero icas_zero icas_zero 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Vthr_zero ithr_zero 0 0.9
Vcmp_zero icmp_zero 0 0.9
Vout1_zero i01_zero 0 1.5
Vout2_zero i02_zero 0 1.5
Vout3_zero i03_zero 0 1.5
Vout4_zero id_zero 0 1.5
Vout5_zero iu_zero 0 1.5
Cload_zero bias_ok_zero 0 10f

* 1 ms ramp
Vdd_slow vdd_slow 0 PWL(0 0 {tslow} {vdd})
Vddd_slow vddd_slow 0 PWL(0 0 5u {vddd})
Xptat_slow vdd_slow vddd_slow 0 0 iref_slow icas_slow ithr_slow icmp_slow bias_ok_slow ok_slow ptat
Vsense_slow iref_slow dac_slow 0
Xdac_slow vdd_slow 0 dac_slow vdd_slow 0 0 0 0 0 vdd_slow vdd_slow vdd_slow vdd_slow
+ i01_slow i02_slow i03_slow id_slow iu_slow 0 vdd dac
XMCAS_slow icas_slow icas_slow 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Vthr_slow ithr_slow 0 0.9
Vcmp_slow icmp_slow 0 0.9
Vout1_slow i01_slow 0 1.5
Vout2_slow i02_slow 0 1.5
Vout3_slow i03_slow 0 1.5
Vout4_slow id_slow 0 1.5
Vout5_slow iu_slow 0 1.5
Cload_slow bias_ok_slow 0 10f

* bias_ok threshold, half of vddd
Vhalf half 0 {vddd/2}

.options method=gear reltol=1e-4

.control
tran 20n 1.05m 0 100n uic

* settle: last time the iref current leaves a 1% band around its final value
let last = length(time) - 1
let dev_ramp = abs(i(Vsense_ramp) / i(Vsense_ramp)[last] - 1)
let dev_zero = abs(i(Vsense_zero) / i(Vsense_zero)[last] - 1)
let dev_slow = abs(i(Vsense_slow) / i(Vsense_slow)[last] - 1)
meas tran t_ramp when dev_ramp=0.01 cross=last
meas tran t_zero when dev_zero=0.01 cross=last
meas tran t_slow when dev_slow=0.01 cross=last
meas tran t_bias_ok when v(bias_ok_ramp)=v(half) rise=1

* a failed meas leaves its name undefined, so the lines below stop the run
let settle_ramp_us = t_ramp * 1e6
let settle_zero_us = t_zero * 1e6
let settle_slow_us = (t_slow - 1e-3) * 1e6
if settle_slow_us < 0
  let settle_slow_us = 0
end
let settle_us = settle_ramp_us
if settle_zero_us > settle_us
  let settle_us = settle_zero_us
end
if settle_slow_us > settle_us
  let settle_us = settle_slow_us
end
let bias_ok_us = t_bias_ok * 1e6
print settle_ramp_us settle_zero_us settle_slow_us settle_us bias_ok_us
.endc

.end
