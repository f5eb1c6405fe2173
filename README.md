# Mamelo

Mamelo is a second-order log-domain Butterworth low-pass filter for the
current-mode ADC input of a mixed-signal microcontroller on IHP SG13G2. It takes
a class-A input current of 20 uA dc, passes it with unity nominal gain up to 10 MHz and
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
estimated wire loads. The figures come from the whole CI run of commit
749c7ba (`.ci/run` on a clean clone with an empty HOME, 2026-12-25), which
ended `SIGNOFF PASS` for the drawn core and `SIGNOFF OPEN` for the whole
circuit, the only open item being the fast_hot figure of the project's own
5 MHz distortion row, listed in `signoff/pending`. Every row of the
specification is met. The calibrated cutoff is measured at -3 dB from an .ac
run of the calibrated circuit, and at 80 C and above from its response to a
multi-tone transient (a 0.5 MHz reference and tones every 0.5 MHz from 5 to
30 MHz). Limits are the specification's. doc/datasheet.md gives the same
figures for an integrator, with the curves.

| Row | Limit | Figure | Corner | Bench | Core |
|---|---|---|---|---|---|
| Calibrated cutoff (fc_cal) | 9.5 to 10.5 MHz | 10.03 (tt, code 15), 9.99 (slow_cold, code 25), 10.05 (fast_hot, code 6) MHz, no cal_fail | tt, slow_cold, fast_hot | cal | extracted |
| Calibrated cutoff, 10 mismatch seeds | 9.5 to 10.5 MHz | 9.83 to 10.25 MHz, 10 of 10 met, 1.3% sigma, codes 14 to 18 | tt | cal | extracted |
| Calibrated cutoff, mismatch at the far corners (own row) | 9.5 to 10.5 MHz | 9.92, 9.93, 10.25 (slow_cold, codes 27, 27, 24), 9.88, 9.89, 10.21 (fast_hot, codes 7, 7, 5) MHz | slow_cold, fast_hot | cal | extracted |
| Cutoff with the 27 C code held | 9.4 to 10.6 MHz | 10.12 (-40 C), 10.03 (27 C), 9.86 (105 C) MHz, code 15 | tt, -40 to 105 C | drift | extracted |
| Calibration time | 40 us | 29.08 (tt), 30.28 (slow_cold), 28.18 (fast_hot) us | all | cal | extracted |
| Untrimmed passband gain | -0.5 to 0.5 dB | -0.20 (tt), -0.16 (slow_cold), -0.20 (fast_hot) dB; over 10 mismatch seeds at tt -1.98 to +1.75 dB, 1.16 dB sigma (not a row) | all | ac | extracted |
| Attenuation at 2 fc | 11.0 to 13.4 dB | 12.22 (tt), 12.10 (slow_cold), 12.42 (fast_hot) dB | all | cal | extracted |
| 30 MHz tone below 1 MHz tone | 17.1 to 21.1 dB | 20.33 dB, code 15 | tt | system | extracted |
| THD at 1 MHz, m = 30%, codes 0, 16, 31 | -40 dBc (stretch -46) | worst -54.6 dBc (fast_hot, code 16), all nine runs met | all | thd | extracted |
| SNR, 1 kHz to 10 MHz | 46 dB | 46.60 dB (19.84 nA), code 15 found by the bench's own search | tt | noise | extracted |
| Supply power | 2.0 mW | 1.835 mW at code 15, found by the bench's own search | tt | power | extracted |
| Step overshoot | 10% | 3.71% (tt), 3.52% (slow_cold), 3.97% (fast_hot) | all | step | extracted |
| Largest VCE, signal | 1.5 V | worst 0.99 V (fast_hot, code 0) | all | thd | extracted |
| Largest VCE, power-up | 1.5 V | 1.04 (tt), 1.17 (slow_cold), 0.98 (fast_hot) V | all | cal | extracted |
| vl rail loop phase margin | 45 deg | 55.1 (tt), 53.2 (slow_cold), 55.8 (fast_hot) deg | all | loops | extracted |
| PTAT settle | 11 us | 5.80 (tt), 8.21 (slow_cold), 6.19 (fast_hot) us | all | ptat_start | none (PTAT and dac only) |
| PTAT loop peak gain | -6 dB | -11.9 (tt), -12.2 (slow_cold), -11.1 (fast_hot) dB | all | ptat_loop | none (PTAT only) |
| Model against transistors, calibrated cutoff | 3% | 0.04 (tt), 0.11 (slow_cold), 0.52% (fast_hot); codes 15, 25 and 6, the transistors' own | all | model | model, and extracted for the transistors' search |
| Dynamic range (stretch) | 54 dB | 56.6 (tt), 56.3 (slow_cold), 56.8 dB (fast_hot), set by m = 95% | all | model | model |
| cal_sar testbench failures | 0 | 0 | none | logic | RTL |
| Outputs unknown after reset | 0 | 0 | none | logic | RTL |
| cal_sar setup and hold slack, slow and fast, 5% derate | 0 ns | setup 4.70 ns, hold 0.140 ns | flow's own | flow | routed |
| cal_sar routing and DRC violations | 0 | 0 | none | flow | routed |
| Search with vdd held at 2.7 V (own row) | never | never started | all | dropout | extracted |
| Response at 100 MHz, code 16 (own row) | -40 dB | -43.0 (tt), -44.4 (slow_cold), -41.1 (fast_hot) dB | all | ac | extracted |
| THD at 5 MHz, m = 50%, code 16 (own row) | -37 dBc | -37.2 (tt), -40.0 (slow_cold), -34.9 (fast_hot, pending) dBc | all | thd5 | extracted |
| Core passband gain, ideal bias | -0.5 to 0.5 dB | -0.06 (tt), -0.03 (slow_cold), -0.15 (fast_hot) dB | all | core_ac (signoff/biquad_core.toml) | extracted |

The vl rail holds the stopband and the 5 MHz distortion (design notes, "The
stiff vl rail"). At fast_hot the 5 MHz distortion is set by the bench source's
1 pF on the input node, not by the rail, and that row stays in
`signoff/pending`. The power bench reads at the code that its own search finds;
over codes 0, 8, 16, 24 and 31 the power is 1.44, 1.65, 1.86, 2.07 and 2.26 mW (`make power-codes`, tt,
2026-12-25), so the tt mismatch samples' codes 14 to 18 span about 1.81 to 1.92 mW.
The model's THD is far lower than the transistors' (design notes, "Distortion:
the model against the transistors"), so the dynamic range row rests on the
class-A limit alone.

The trim range holds process and mismatch together. `make mismatch-corners`
(ten seed-13 samples at slow_cold and ten at fast_hot, 2026-12-25) ended on
codes 24 to 27 at slow_cold (sigma 0.88 codes, 9.69 to 10.25 MHz) and 5 to 7 at
fast_hot (sigma 0.70 codes, 10.01 to 10.48 MHz), none with cal_fail, so the
nominal codes 25 and 6 stay inside 1 to 30 with more than three sigma to spare
(design notes, "The trim range over mismatch at slow_cold and fast_hot"). The
gain is not trimmed: over ten mismatch seeds at tt (`signoff sim` of the ac
bench, code 16, 2026-12-25) it spreads from -1.98 to +1.75 dB, 1.16 dB sigma,
against the row's 0.5 dB, which holds at the nominal corners.

The drawn core takes 413.9 by 507.0 um (209,852 um2), with zero DRC errors in
the kit's KLayout deck and an LVS match (`signoff run signoff/biquad_core.toml`),
and cal_sar takes 98.5 by 98.5 um (9,709 um2) through the kit's OpenROAD flow.
doc/core_layout.png and doc/cal_sar_block.png show them. The datasheet's plots
(doc/datasheet_*.png) are drawn by `make datasheet` from the CI run above,
except the THD plot, drawn on 2026-12-24 with the points of `make thd-points`,
which ran on the core before its u1 loop had 96 units a junction.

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

From a fresh clone of commit c88c66c with an empty HOME (2026-12-25), on six
cores shared with a CI run, `make run` took 19.3 minutes (build included),
printed code 15 and 10.029 MHz from the cal bench and 20.33 dB from the system
bench at tt (schematic blocks with the extracted core), wrote
build/response.png and left the clone's tracked files unchanged.

The tests, which `.ci/run` calls, build the co-simulation library, draw and
extract the core, run pytest, then the drawn core's sign-off run and the whole
circuit's, which includes the model, the logic's own testbench and reset test,
and the OpenROAD flow of cal_sar:

    make test

The whole CI run of commit 749c7ba on a clean clone with an empty HOME took
83.1 minutes on 8 cores (453 CPU minutes). On 2 cores it would take about 190
minutes, over the 120 that CI must stay within there; `signoff/pending` lists
this (ci_two_cores) with the figures it rests on.

Runs too long for CI are make targets whose figures go into
`doc/design_notes.md`: `make crossings` (the crossings of the supply, process and
temperature ranges), `make slow-ramp` (calibration on a 1 ms supply ramp),
`make mismatch30` (the cal bench on 30 mismatch samples drawn apart from CI's),
`make mismatch-corners` (the cal bench on ten samples at slow_cold and ten at
fast_hot, seeds apart from CI's), `make thd-points` (THD against tone depth at 1 and 5 MHz on the
transistors) and `make power-codes` (supply power at codes 0, 8, 16, 24 and 31). `make datasheet` redraws the datasheet's plots from the last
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
