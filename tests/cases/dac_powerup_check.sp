dac power-up check: id ahead of the other copies, and every copy settled by 25 us

* vdd ramps over 10 us and the PTAT's iref arrives at 6.3 us, as in the
* whole circuit at tt
Vsup vdd 0 pwl(0 0 10u {vdd})
Iref vdd iref pwl(0 0 6.3u 0 6.4u 20u)

* code 16
Vb4 b4 0 pwl(0 0 10u {vdd})
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vbb4 bb4 0 0
Vbb3 bb3 0 pwl(0 0 10u {vdd})
Vbb2 bb2 0 pwl(0 0 10u {vdd})
Vbb1 bb1 0 pwl(0 0 10u {vdd})
Vbb0 bb0 0 pwl(0 0 10u {vdd})
Vcal cal_enb 0 pwl(0 0 10u {vdd})

* outputs held near the biquad's pin levels
V01 i01 0 1.5
V02 i02 0 1.5
V03 i03 0 1.5
Vd id 0 1.5
Vu iu 0 1.5

X1 vdd 0 iref b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 i01 i02 i03 id iu cal_enb dac

.options method=gear
.control
save i(v01) i(vd) v(x1.gline) v(x1.glf)
tran 2n 40u 0 20n

* lead of id over i01, and the copies' error at 25 us
meas tran i01_final find i(v01) at=39u
meas tran id_final find i(vd) at=39u
let i01_low = 0.05*i01_final
let id_half = 0.5*id_final
meas tran t_i01 when i(v01)=i01_low cross=1
meas tran t_id when i(vd)=id_half cross=1
let lead_us = (t_i01 - t_id)/1u
meas tran i01_25 find i(v01) at=25u
let i01_error_pct = 100*(i01_25/i01_final - 1)
meas tran id_peak max i(vd) from=6u to=39u
let id_peak_ratio = id_peak/id_final
print lead_us i01_error_pct id_peak_ratio
.endc
.end
