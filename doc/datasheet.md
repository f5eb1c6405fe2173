# Mamelo datasheet

Mamelo is a second-order Butterworth low-pass filter for the current-mode ADC
input of a mixed-signal microcontroller on IHP SG13G2. It takes a class-A input
current of 20 uA dc, passes it with unity nominal gain up to its 10 MHz cutoff and falls
off at 40 dB per decade above, as an anti-alias filter ahead of the converter.
The filter works in the log domain: the input current is compressed by a
junction, filtered by two Bernoulli cells on MIM capacitors, and expanded again
at the output, so the signal swing inside the core is a few tens of millivolts
while the currents carry the full class-A range.

The cutoff is set by bias currents on capacitors, so it spreads with process.
At power-up a calibration ramp and a 5-bit successive-approximation search trim
every core current by the same factor until the cutoff sits within 5% of
10 MHz. After that the ramp and its comparator are powered down and the code is
held until the next reset.

## Block diagram

```
 vdd 3.0-3.6 V                                          vddd 1.2 V
 +--------+ iref  +---------+ i01 i02 i03 id iu  +----------+
 |  ptat  |------>|   dac   |------------------->|  biquad  |<--- iin, D(1 + m sin wt)
 | 16:128 | icas  |  5 bit  |                    | C1 C2    |---> iout into the ADC's load
 |  dVBE  |------------------------------------->| Crep     |
 +--------+       +---------+                    +----------+
   | ithr icmp bias_ok ^                            | IC1/50, crep
   v                   | trim[4:0]                  v
 +------------+ vthr +-------------+  vramp  +--------------+
 | comparator |<-----|   calramp   |<--------+   cal_sar    |<--- clk 20 MHz, rst_n
 |  2 stage   |<-----------------------------+ (logic)      |---> done, cal_fail
 +------------+      +-------------+         +--------------+
```

A PTAT generator (a 1:8 delta-VBE pair of 16 against 128 unit npn13G2)
supplies the reference current, and its supply detector raises bias_ok once
vdd is high enough for every bias stack. The dac scales the core's currents by
k = 0.70 + 0.60 code/31. The biquad core, drawn and extracted, holds the
junctions and the capacitor array (C1 32 units, C2 16 units, Crep 3 units of a
31.1 um square). calramp charges Crep with a copy of Q1's collector current and
compares it through the comparator with the PTAT current on a resistor matched
to the PTAT's own, and cal_sar (synthesised standard cells on vddd) runs the
search.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | core logic supply of cal_sar and the level shifters |
| vss | supply | 0 V | ground |
| iin | input | near 1.47 V | signal current D (1 + m sin wt), D = 20 uA, class A, from a stage supplied from vdd or held at zero until vdd is up |
| iout | output | cascode drain | output current, equal to the input at low frequency, into the next stage's load |
| clk | input | vddd | 20 MHz clock for the calibration |
| rst_n | input | vddd | active-low reset; its release starts the calibration once bias_ok holds |
| done | output | vddd | high when the calibration has ended and the code is held |
| cal_fail | output | vddd | high with done when the search ended on code 0 or 31 |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| vddd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| Input dc current D | | 20 | | uA |
| Modulation depth m | | | 95 | % |
| Source | | 500 kohm with 1 pF | | |
| Load | | 1 kohm rsil to vdd | | |
| Clock | | 20 | | MHz |
| vdd ramp at power-up | 10 us | | 1 ms | |

The input current D comes from a stage supplied from vdd, so that it rises with
vdd as in every bench here, or is held at zero until vdd is up. A source that
already drives 20 uA while vdd rises is outside these conditions.

## Electrical characteristics

Every figure below comes from the whole CI run of commit 749c7ba (`.ci/run` on
a clean clone, 2026-12-25) unless it says otherwise. The biquad core in that
run is the extracted layout (capacitance only) and the other blocks are
schematics with estimated wire loads. Corners are tt (3.3 V, 27 C), slow_cold
(ss, 3.0 V, -40 C, passives and HBT wcs) and fast_hot (ff, 3.6 V, 105 C, bcs).
Mismatch figures at tt come from the ten fixed-seed samples of the same run,
and those at slow_cold and fast_hot from `make mismatch-corners` (ten seed-13
samples a corner, 2026-12-25).

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Cutoff after calibration | corners | 9.99 | 10.03 | 10.05 | MHz | cal bench |
| Cutoff after calibration | 10 mismatch samples, tt | 9.83 | 10.04 | 10.25 | MHz | cal bench |
| Cutoff after calibration | 10 mismatch samples each, slow_cold and fast_hot | 9.69 | | 10.48 | MHz | make mismatch-corners |
| Code found | tt, slow_cold, fast_hot | 6 | 15 | 25 | | cal bench |
| Code found | 10 mismatch samples, tt | 14 | 15.5 | 18 | | cal bench |
| Code found | 10 mismatch samples, slow_cold | 24 | 25.1 | 27 | | make mismatch-corners |
| Code found | 10 mismatch samples, fast_hot | 5 | 6.6 | 7 | | make mismatch-corners |
| Attenuation at twice the cutoff | corners | 12.10 | 12.22 | 12.42 | dB | cal bench |
| Untrimmed passband gain | code 16, corners | -0.20 | -0.20 | -0.16 | dB | ac bench |
| Untrimmed passband gain | code 16, 10 mismatch samples, tt (1.16 dB sigma) | -1.98 | | +1.75 | dB | ac bench, `signoff sim`, 2026-12-25 |
| Rejection at 100 MHz | code 16, corners | 41.1 | 43.0 | 44.4 | dB | ac bench |
| Cutoff with the 27 C code held | tt, -40 to 105 C | 9.86 | 10.03 | 10.12 | MHz | drift bench |
| Calibration done after the start of a 10 us vdd ramp | corners | 28.2 | 29.1 | 30.3 | us | cal bench |
| 30 MHz tone below the 1 MHz tone | tt, from power-up | | 20.3 | | dB | system bench |
| THD, 1 MHz, m = 30% | codes 0, 16, 31, corners | -59.0 | -56.6 | -54.6 | dBc | thd bench |
| THD, 5 MHz, m = 50% | code 16, corners | -40.0 | -37.2 | -34.9 | dBc | thd5 bench |
| Output noise, 1 kHz to 10 MHz | tt, code found (15), calibration idle | | 19.8 | | nA rms | noise bench |
| m = 30% signal over noise | tt, code found (15) | | 46.6 | | dB | noise bench |
| Supply power | tt, code found (15), calibration idle | | 1.84 | | mW | power bench |
| Supply power | tt, codes 0 to 31 | 1.44 | | 2.26 | mW | make power-codes |
| Small-step overshoot | corners | 3.52 | 3.71 | 3.97 | % | step bench |
| Largest npn13G2 VCE | power-up through calibration | | 1.04 | 1.17 | V | cal bench |
| vl rail loop phase margin | corners | 53.2 | 55.1 | 55.8 | deg | loops bench |
| Supply at which calibration may start | rising vdd, corners | 2.86 | 2.89 | 2.93 | V | design notes, supply detector |

The supply power rises by about 0.027 mW a code (make power-codes, tt, codes
0, 8, 16, 24 and 31: 1.44, 1.65, 1.86, 2.07 and 2.26 mW). The code found at tt, 15, draws 1.84 mW, and
the ten mismatch samples at tt end at codes 14 to 18, which spans about 1.81 to 1.92
mW. The trim range holds process and mismatch together: at slow_cold and
fast_hot the codes of the mismatch samples lie within about a code of the
nominal 25 and 6, far from the ends of the range.

The passband gain is not trimmed. Over mismatch it spreads about 1.2 dB sigma
(the table), set by the junctions of the signal chain and of the u1 loop; the
specification holds the gain at the nominal corners, where it is -0.16 to
-0.20 dB.

The model (mamelo/model.py, with parameters from block simulations at each
corner) puts the calibrated cutoff at 10.02, 10.00 and 10.10 MHz at tt, slow_cold and
fast_hot, on codes 15, 25 and 6 against the transistors' 15, 25 and 6, within
0.04%, 0.11% and 0.52% of them. Its output noise at tt and code 16 is 19.7 nA.

## Calibration

The calibration needs only the clock and rst_n. After rst_n rises the logic
waits until bias_ok has been high for 20 clock cycles, so on a 10 us supply ramp
the search starts near 10 us and on a 1 ms ramp near the moment vdd passes the
supply detector's trip. It then enables the ramp and the comparator, lets them
settle for 20 cycles, and tries the five bits from the top. Each trial holds the
ramp in reset for 4 cycles, releases it and samples the comparator 64 cycles
later, and the bit is dropped if the ramp has already crossed. One trial takes
71 cycles (3.55 us), so the search ends 19.8 us after bias_ok rises, and done
goes high with the ramp and comparator off. cal_fail goes high with done when
the code ended at 0 or 31, where the target may lie outside the trim range.

If bias_ok falls while the search runs, the search is abandoned and starts over
once bias_ok has held again. On a 1 ms ramp bias_ok also pulses high once near
0.8 V of vdd (at tt 0.82 V, for 2.6 us or 52 clock cycles; a run of the cal
bench's 1 ms ramp deck to 620 us, 2026-12-25). Where rst_n is already released
then, cal_sar raises cal_en on that pulse and abandons the search when bias_ok
falls (from its RTL; that case was not simulated), and the search that sets the
code runs near the trip. The benches release rst_n at 500 us, after the pulse.
After done the code is held whatever bias_ok does, and only a reset starts a
new calibration. doc/cal_sar.md gives the timeline cycle by cycle.

![calibration at tt](datasheet_calibration.png)

## Curves

The calibrated response at the three corners (cal bench, extracted core). The
tt and slow_cold curves come from .ac and run to 1 GHz; fast_hot, at 105 C,
comes from the multi-tone transient and ends at 30 MHz:

![calibrated response](datasheet_response.png)

The spread of the calibrated cutoff over the ten mismatch samples at tt:

![mismatch](datasheet_mismatch.png)

THD against tone depth at 1 and 5 MHz. The lines are the model at its
calibrated code, the points are the transistors at code 16 (`make thd-points`,
tt, extracted core, 2026-12-24, on the core before its u1 loop had 96 units a
junction; not run again since). The model carries only beta and the junctions'
series resistance and keeps the vl rail ideal, and it reads about 28 dB lower
than the transistors at 1 MHz, so its curve shows the trend and not the level.
From the transistor points the THD reaches 1% at 1 MHz near m = 89% (-39.7 dBc
at m = 90%), which with 19.8 nA of noise gives a dynamic range near 56 dB. At
5 MHz the transistors reach 1% near m = 43%, between -43.4 dBc at m = 30% and
-35.5 dBc at m = 60%.

![THD](datasheet_thd.png)

The output noise density at tt, calibration idle (noise bench .noise at the
code its search finds, 15, and the model at code 16):

![noise](datasheet_noise.png)

## Area

| Block | Size | Area | Source |
|---|---|---|---|
| Biquad core with its capacitor array | 413.9 x 507.0 um | 209,852 um2 | layout/biquad_core.py, DRC clean, LVS matched |
| cal_sar | 98.5 x 98.5 um | 9,709 um2 (3,803 um2 core inside its power ring) | OpenROAD flow, flow bench |

The PTAT, the dac, the bias block, calramp, the comparator and the level
shifters are not drawn yet, so the area of the whole IP is not given. The
largest part of the bias block is the vl rail's 200 pF capacitor, a
cap_cmim of 365 by 365 um (133,225 um2 of capacitor, read off the netlist).

![biquad core](core_layout.png)

![cal_sar](cal_sar_block.png)

## Limitations

The items still open are listed with their reasons in signoff/pending. The
ones an integrator will notice: at 105 C the distortion at 5 MHz and m = 50%
is -34.9 dBc, where the project holds -37 dBc (the source's 1 pF on iin sets
it); the passband gain is not trimmed and spreads about 1.2 dB sigma over
mismatch; and on a 1 ms supply ramp the
output current overshoots far above its level for a few hundred microseconds
before the bias is up, at every corner. Above 150 MHz the response levels off near
-43 dB (tt), where the vl rail's capacitor and the core's own parasitics take
over.
