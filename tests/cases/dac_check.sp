dac trim check: k at codes 0, 16 and 31, output spread and settling after a 15 to 16 step

Vsup vdd 0 {vdd}
Iref vdd iref 20u

* code 0 to 2 us, 31 to 4 us, 15 to 6 us, then 16
Vb4 b4 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd})
Vb3 b3 0 pwl(0 0 2u 0 2.001u {vdd} 6u {vdd} 6.001u 0)
Vb2 b2 0 pwl(0 0 2u 0 2.001u {vdd} 6u {vdd} 6.001u 0)
Vb1 b1 0 pwl(0 0 2u 0 2.001u {vdd} 6u {vdd} 6.001u 0)
Vb0 b0 0 pwl(0 0 2u 0 2.001u {vdd} 6u {vdd} 6.001u 0)
Vbb4 bb4 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0)
Vbb3 bb3 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 6u 0 6.001u {vdd})
Vbb2 bb2 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 6u 0 6.001u {vdd})
Vbb1 bb1 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 6u 0 6.001u {vdd})
Vbb0 bb0 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 6u 0 6.001u {vdd})

* outputs held near the biquad's pin levels
V01 i01 0 1.5
V02 i02 0 1.5
V03 i03 0 {vdd-0.5}
Vd id 0 1.5
Vu iu 0 1.5

X1 vdd 0 iref b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 i01 i02 i03 id iu 0 vdd dac

.control
save i(v01) i(v02) i(v03) i(vd) i(vu) i(vsup)
tran 1n 8u

meas tran i01_code0 find i(v01) at=1.9u
meas tran i01_code31 find i(v01) at=3.9u
meas tran i01_code16 find i(v01) at=7.9u
let k_code0 = i01_code0/60u
let k_code16 = i01_code16/60u
let k_code31 = i01_code31/60u
print k_code0 k_code16 k_code31

* spread of the five outputs at each code
let spread_pct = 0
foreach time 1.9u 3.9u 7.9u
  meas tran i01_now find i(v01) at=$time
  meas tran i02_now find i(v02) at=$time
  meas tran i03_now find i(v03) at=$time
  meas tran id_now find i(vd) at=$time
  meas tran iu_now find i(vu) at=$time
  let outs = vector(5)
  let outs[0] = i01_now/6
  let outs[1] = i02_now/6
  let outs[2] = i03_now/6
  let outs[3] = id_now
  let outs[4] = iu_now/4
  let spread = 100*(vecmax(outs)-vecmin(outs))/mean(outs)
  if spread > spread_pct
    let spread_pct = spread
  end
end
print spread_pct

* settling to 0.2% after the 15 to 16 step at 6 us
let settle_ns = 0
foreach out v01 v02 v03 vd vu
  meas tran settled find i($out) at=7.9u
  let error = abs(i($out)/settled - 1)
  meas tran last_out when error=2m cross=last from=6u
  let late = (last_out-6u)/1n
  if late > settle_ns
    let settle_ns = late
  end
end
print settle_ns

* own supply current at code 16, outputs excluded
let inside = -i(vsup)-i(v01)-i(v02)-i(v03)-i(vd)-i(vu)
meas tran inside_avg avg inside from=7.5u to=7.9u
let idle_ua = inside_avg/1u
print idle_ua
.endc
.end
