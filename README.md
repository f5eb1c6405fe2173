# Mamelo

Mamelo is a second-order log-domain Butterworth low-pass filter for the
current-mode ADC input of a mixed-signal microcontroller on IHP SG13G2. It takes
a class-A input current of 20 uA dc, passes it with unity gain up to 10 MHz and
falls off at 40 dB per decade above. The cutoff is set by bias currents on two
MIM capacitors, and a successive-approximation search at start-up trims the bias
so that the cutoff lands within 5% of 10 MHz.

The core is built from Bernoulli cells (an npn13G2 with a capacitor on its
emitter) and follows the low-pass synthesis of the log-domain state-space
("Log-Domain State-Space": A Systematic Transistor-Level Approach for Log-Domain
Filtering, Drakakis, Payne and Toumazou, Section V-A). Every block is a
hand-written SPICE subcircuit on the kit's devices, and the search logic is
SystemVerilog that runs inside ngspice through d_cosim and Verilator.

```
 vdd 3.0-3.6 V                                          vddd 1.2 V
 +--------+ iref  +---------+ i01 i02 i03 id iu  +----------+
 |  ptat  |------>|   dac   |------------------->|  biquad  |<--- iin, D(1 + m sin wt)
 | 16:128 | icas  |  5 bit  |                    | C1 C2    |---> iout into rsil load
 |  dVBE  |------------------------------------->| Crep     |
 +--------+       +---------+                    +----------+
   | ithr icmp bias_ok ^                            | icopy 2 IC1/100, crep
   v                   | trim[4:0]                  v
 +------------+ vthr +-------------+  vramp  +--------------+
 | comparator |<-----|   calramp   |<--------+   cal_sar    |<--- clk 20 MHz, rst_n
 |  2 stage   |<-----------------------------+ (SV, d_cosim)|---> done, cal_fail
 +------------+      +-------------+         +--------------+
       | cmp, bias_ok (vddd)   ^ ramp_rst, cal_en    |
       +-----------------------|---------------------+
                     lvlup x7 <-+ (vddd to vdd: trim[4:0], cal_en, ramp_rst)
```

## Results

The biquad core is drawn (`make layout`, a klayout.db script in layout/) and
extracted with capacitance only (`make extract`), and every bench below
simulates that extraction with the other blocks as schematics carrying
estimated wire loads. The figures come from the whole CI run of this release
(`signoff run signoff/mamelo.toml` through `make test`, on a clean clone of
commit 593cf6f, 2026-12-24), which ends `SIGNOFF PASS`: every row of the
specification is met at every corner, the mismatch samples included, and the
three planted faults are caught. The calibrated cutoff is measured at -3 dB
from an .ac run of the calibrated circuit, and at 80 C and above, where ngspice
finds no operating point, from its response to a multi-tone transient (a
0.5 MHz reference and tones every 0.5 MHz from 5 to 30 MHz). Limits are the
specification's. doc/datasheet.md gives the same figures for an integrator,
with the curves.

| Row | Limit | Figure | Corner | Bench | Core |
|---|---|---|---|---|---|
| Calibrated cutoff (fc_cal) | 9.5 to 10.5 MHz | 9.97 (tt, code 18), 10.15 (slow_cold, code 28), 10.13 (fast_hot, code 9) MHz | tt, slow_cold, fast_hot | cal | extracted |
| Calibrated cutoff, 10 mismatch seeds | 9.5 to 10.5 MHz | 9.70 to 10.34 MHz, 10 of 10 met, 2.0% sigma | tt | cal | extracted |
| Cutoff with the 27 C code held | 9.4 to 10.6 MHz | 10.56 (-40 C), 9.97 (27 C), 9.85 (105 C) MHz, code 18 | tt, -40 to 105 C | drift | extracted |
| Calibration time | 40 us | 29.18 (tt), 30.33 (slow_cold), 28.23 (fast_hot) us | all | cal | extracted |
| Untrimmed passband gain | -0.5 to 0.5 dB | -0.18 (tt), -0.15 (slow_cold), -0.17 (fast_hot) dB | all | ac | extracted |
| Attenuation at 2 fc | 11.0 to 13.4 dB | 11.48 (tt), 11.14 (slow_cold), 11.50 (fast_hot) dB | all | cal | extracted |
| 30 MHz tone below 1 MHz tone | 17.1 to 21.1 dB | 17.78 dB, code 18 | tt | system | extracted |
| THD at 1 MHz, m = 30%, codes 0, 16, 31 | -40 dBc (stretch -46) | worst -54.8 dBc (fast_hot, code 16), all nine runs met | all | thd | extracted |
| SNR, 1 kHz to 10 MHz | 46 dB | 46.61 dB (19.82 nA) | tt | noise | extracted |
| Supply power | 2.0 mW | 1.91 mW at code 16 | tt | power | extracted |
| Step overshoot | 10% | 3.52% (tt), 3.49% (slow_cold), 3.53% (fast_hot) | all | step | extracted |
| Largest VCE, signal | 1.5 V | worst 0.87 V (slow_cold) | all | thd | extracted |
| Largest VCE, power-up | 1.5 V | 1.20 (tt), 1.36 (slow_cold), 1.06 (fast_hot) V | all | cal | extracted |
| vl rail loop phase margin | 45 deg | 46.6 (tt), 49.9 (slow_cold), 48.7 (fast_hot) deg | all | loops | extracted |
| PTAT settle | 11 us | 6.32 (tt), 8.18 (slow_cold), 6.15 (fast_hot) us | all | ptat_start | none (PTAT and dac only) |
| PTAT loop peak gain | -6 dB | -12.0 (tt), -20.4 (slow_cold), -10.8 (fast_hot) dB | all | ptat_loop | none (PTAT only) |
| Model against transistors, calibrated cutoff | 3% | 0.74 (tt), 1.79 (slow_cold), 1.35% (fast_hot); the same codes 18, 28 and 9 | all | model | model, and extracted for the transistors' search |
| Dynamic range (stretch) | 54 dB | 56.8 (tt), 56.4 (slow_cold), 57.1 dB (fast_hot), set by m = 95% | all | model | model |
| cal_sar testbench failures | 0 | 0 of 1319 checks | none | logic | RTL |
| Outputs unknown after reset | 0 | 0 | none | logic | RTL |
| cal_sar setup and hold slack, slow and fast, 5% derate | 0 ns | setup 4.70 ns, hold 0.140 ns | flow's own | flow | routed |
| cal_sar routing and DRC violations | 0 | 0 | none | flow | routed |
| Search with vdd held at 2.7 V (own row) | never | never started | all | dropout | extracted |
| Core passband gain, ideal bias | -0.5 to 0.5 dB | -0.03 to -0.11 dB | all | core_ac (signoff/biquad_core.toml) | extracted |

The ac bench also prints the rejection at 100 MHz, which no row holds: -31.5
(tt), -31.6 (slow_cold) and -32.0 dB (fast_hot). The response flattens there
instead of falling at 40 dB per decade (design notes, "Stopband floor"). The
model's THD is far lower than the transistors' (design notes, "Distortion: the
model against the transistors"), so the dynamic range row rests on the class-A
limit alone.

The drawn core takes 392.1 by 374.7 um (146,920 um2), with zero DRC errors in
the kit's KLayout deck and an LVS match (`signoff run signoff/biquad_core.toml`),
and cal_sar takes 98.5 by 98.5 um (9,709 um2) through the kit's OpenROAD flow.
doc/core_layout.png and doc/cal_sar_block.png show them. The datasheet's plots
(doc/datasheet_*.png) are drawn by `make datasheet` from the CI run above and
the THD points of `make thd-points`.

The items still open, none of them a row of the specification, are listed with
their reasons in `signoff/pending`, which every run prints.

## Setting up and running

The machine needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys
(with read_slang), OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` with
its ihp-sg13g2 platform, Magic and KLayout (with its Python module), Python
3.11 with pip, the IHP SG13G2 PDK under `$PDK_ROOT`, and the `signoff`
command, the project's sign-off tool. Python packages come from PyPI through
the commands below.

The main job builds the co-simulation library and the drawn core's
extraction, then runs the whole circuit at tt from power-up through
calibration with 1 MHz and 30 MHz tones (system bench) and, beside it, the
calibration with the response at the code found (cal bench). Each prints its
figures, the code found and the cutoff among them, and the calibrated response
is plotted to `build/response.png`:

    make run

From a fresh clone of commit 224c383 with an empty HOME on 8 cores, `make run`
took 7.5 minutes (449 s, build included) and printed code 18 and 9.97 MHz at tt
(schematic blocks with the extracted core).

The tests, which `.ci/run` calls, build the co-simulation library, draw and
extract the core, run pytest, then the drawn core's sign-off run and the whole
circuit's, which includes the model, the logic's own testbench and reset test,
and the OpenROAD flow of cal_sar:

    make test

Runs too long for CI are make targets whose figures go into
`doc/design_notes.md`: `make crossings` (the crossings of the supply, process and
temperature ranges), `make slow-ramp` (calibration on a 1 ms supply ramp),
`make mismatch30` (the cal bench on 30 mismatch samples drawn apart from CI's)
and `make thd-points` (THD against tone depth at 1 and 5 MHz on the
transistors). `make datasheet` redraws the datasheet's plots from the last
whole sign-off run and the THD points.

The last line of the sign-off run is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a block (ptat, dac, biquad_core, biquad_bias, calramp, comparator, lvlup) and the two levels above (mamelo_analog, mamelo) |
| rtl/ | cal_sar, its d_cosim wrapper and the build of the co-simulation library; rtl/tb holds the testbench, the reset test and their ramp model |
| flow/ | the OpenROAD flow's configuration and constraints for cal_sar, its per-corner timing script and the block's plot |
| benches/ | bench decks, the command benches (cal, run, loops, model, logic, flow), the post script and outside_ci.toml for the make targets too long for CI |
| mamelo/ | Python measurement code (numpy, scipy), the model (model.py), the block parameters (blocks.py) and the datasheet's plots |
| signoff/ | the sign-off configurations (the whole circuit, and the drawn core alone), the locked limits and the pending list |
| tests/ | pytest, test inputs in tests/cases, the planted faults' patches in tests/faults |
| layout/ | the drawn core (biquad_core.py), its plot, and the netlist fix-up after extraction (selft_off.py) |
| doc/ | datasheet, design review table, design notes, the calibration logic, the architecture of the 60 uA core, plots |
