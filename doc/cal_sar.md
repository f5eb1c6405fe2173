# cal_sar, the start-up calibration logic

cal_sar sets the 5-bit cutoff trim of the filter once at power-up. It waits for the bias to be good, then runs a successive-approximation search with the calibration ramp and comparator. Each trial code charges the ramp with a current proportional to k = 0.70 + 0.60 code/31, and the comparator tells us whether the ramp has crossed its threshold within 64 clock cycles. A code that crosses too early is too fast, so its bit is dropped. The code that remains is the highest one whose ramp has not crossed by count 64. The logic runs on vddd (1.2 V) from a 20 MHz clock, and the RTL is rtl/cal_sar.sv.

bias_ok and cmp come from analog blocks and are asynchronous. Each passes through its own two-flop synchroniser before the sequencer uses it. rst_n is an asynchronous reset, active low.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 20 MHz clock, rising edge |
| rst_n | in | 1 | Asynchronous reset, active low |
| bias_ok | in | 1 | Supply and bias good, from the PTAT supply detector |
| cmp | in | 1 | Comparator output, high once the ramp has crossed the threshold |
| trim | out | 5 | Cutoff trim code, 16 in reset |
| cal_en | out | 1 | Enables the ramp and the comparator |
| ramp_rst | out | 1 | Holds the ramp discharged while high |
| done | out | 1 | The search has ended and trim holds the result |
| cal_fail | out | 1 | The search ended on code 0 or 31, so the target may lie outside the trim range |

## Sequence and timing

After reset the logic waits with trim at 16, cal_en low and ramp_rst high. Once bias_ok has been seen high on 20 consecutive cycles, cal_en rises and the ramp and comparator get 20 cycles to settle. The search then tries bits 4 to 0 in turn. For each bit, ramp_rst is held high for 4 cycles and then released. cmp is sampled 64 cycles after the release, and the bit is cleared if the ramp had already crossed. After bit 0, cal_en falls and done rises together with cal_fail where it applies. ramp_rst is high whenever cal_en is low.

The table counts rising edges from the first one that samples bias_ok high (edge 0). Each bit takes 71 cycles, so the release for bit 4 - n falls on edge 45 + 71 n.

| Edge | Event |
|---|---|
| 0 | bias_ok enters the first synchroniser flop |
| 21 | cal_en rises |
| 41 | Settling ends and the search starts with trim = 16 |
| 45 | ramp_rst falls and the ramp for bit 4 starts |
| 109 | cmp enters the first synchroniser flop, 64 cycles after the release |
| 111 | Bit 4 is cleared if cmp was high |
| 112 | ramp_rst rises and bit 3 is set |
| 116 | ramp_rst falls for bit 3 |
| 396 | After bit 0, cal_en falls and done and cal_fail are set |

At 20 MHz the search therefore ends 19.8 us after bias_ok rises. In the smoke deck (rtl/tb/cosim_smoke.sp) bias_ok rises at 6 us and done at 25.83 us. trim holds still from each release until the sample, so the ramp sees exactly one code. The analog benches depend on this timeline.

## Special cases

**bias_ok falling while cal_en is high.** This covers the settling time and the search. The sequencer acts on the low level two edges after the first synchroniser flop has taken it (edge 2, with that first edge as edge 0), and on that edge the search is abandoned. trim returns to 16, cal_en falls, ramp_rst rises and the logic waits for bias_ok again. A new search starts from the beginning once bias_ok has held for another 20 cycles, with the same timeline as above. If the abort falls on edge 396, the edge that would end the search, the abort wins and done stays low.

**Short pulses on bias_ok.** A pulse that is sampled high on 19 edges or fewer never raises cal_en. One sampled on exactly 20 edges raises cal_en on edge 21, and the abort takes it down again on edge 22, before any ramp is released. A low dip during the wait restarts the 20-cycle count.

**bias_ok falling after done.** bias_ok is ignored from done on. trim, done and cal_fail are held, with cal_en low and ramp_rst high, and bias_ok rising again does not start a new search. Only rst_n does.

**Reset.** rst_n low sets the outputs to their reset values at once, whatever the state: trim 16, cal_en 0, ramp_rst 1, done 0 and cal_fail 0. The synchronisers are cleared as well. If bias_ok is already high when rst_n rises, the first edge after the release counts as edge 0. The block has no reset synchroniser, so the release of rst_n must meet the recovery time to clk.

**Comparator stuck.** A comparator stuck high clears every bit, and the search ends on code 0 with cal_fail. Stuck low, it keeps every bit and ends on 31 with cal_fail.

## Verification

`python3 benches/logic.py` compiles and runs two Icarus testbenches (iverilog -g2012) in $SIGNOFF_DIR, or in build/logic when that is not set. It prints `failures = N` from the self-checking testbench and `unknown_outputs = N` from the reset test, and the spec rows logic_bench and logic_reset hold both at 0. The whole run takes about 1 s. The bench exits with an error if a compilation fails, a simulation stops with an error, or a summary line is missing, garbled or disagrees with the failures listed above it.

### Self-checking testbench

rtl/tb/cal_sar_tb.sv drives cal_sar with a behavioural ramp and comparator (rtl/tb/cal_ramp_model.sv). For a target code X and the code at release, cmp rises at

t = 64 T (0.7 + 0.6 (X + 0.5)/31) / (0.7 + 0.6 code/31) + 10 ns

after ramp_rst falls, with T = 50 ns. The ramp is running only while cal_en is high and ramp_rst is low. A correct search then ends on X. At the top of the range the code above the target crosses only 24 ns before the sample, which is why the comparator delay is kept at 10 ns.

Inputs change 13 ns after a rising edge. Every check counts once, and a failed one prints a FAIL line. The current design passes all 1319 checks.

| Case | Checked |
|---|---|
| Every target code 0 to 31 | Code, done, cal_fail for 0 and 31 only, the edge of cal_en, of every ramp release and reset and of done, and outputs held for 500 cycles after done |
| Comparator stuck high, stuck low | Code 0 and code 31, both with cal_fail |
| bias_ok never rises | No cal_en, ramp release or done in 2000 cycles, outputs at their reset values |
| bias_ok late | Nothing for 20000 cycles after reset, then a correct search |
| Pulses of 1, 10 and 19 cycles | The search does not start |
| Pulse of 20 cycles | cal_en on edge 21, aborted on edge 22, no ramp release |
| Dip during the wait | The count restarts from the second rise |
| bias_ok lost in the settling time, in bit 4, at the bit 2 sample, and with the abort on edge 396 | Abort on edge 2, reset values, nothing for 2000 cycles, then a whole new search |
| bias_ok lost just after done, after done, after a failed search | Code, done and cal_fail held, no new search when bias_ok returns |
| rst_n after done | Reset values at once, then a new search |
| rst_n in the middle of a search | Reset values 1 ns after rst_n falls, then a new search for another target |

In every case the bench also monitors each cycle for ramp_rst low while cal_en is low, cal_en high together with done, cal_fail high without done, and a change of trim between a ramp's release and its sample.

### Reset test

rtl/tb/cal_sar_reset_tb.sv keeps every input at 0 or 1 from time 0. It clocks the block for 3 cycles without a reset and then holds rst_n low for 3 cycles. After the release it runs a whole search, to 450 cycles after bias_ok rises. cal_sar gives no register an initial value, so Icarus starts every one at x and a flop left out of the reset keeps its x. From the moment rst_n falls, every output bit is sampled on each change, at each falling clock edge, 1 ns after rst_n falls and 1 ns after it rises. unknown_outputs is the number of output bits (of 9) seen at x or z at least once, and each is named on an UNKNOWN line. The bench stops with an error if any output is already known before the reset, because such a register would hide a missing reset, or if an input is ever unknown.

### Planted fault

tests/faults/cal_sar_early_sample.patch drops the synchroniser's cycle from SAMPLE_COUNT. Every search then ends one code high for targets 0 to 30, and each step is one cycle shorter. With it in place the testbench reports 524 failures.
