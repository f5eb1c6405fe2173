# Design notes

These notes keep each design failure met while building Mamelo, with its cause
and the fix. Figures name the run that gave them. Up to the section on the 60 uA
core they come from the first cut's schematic at tt unless said otherwise. From
there on the biquad core is the drawn one, extracted with capacitance only, and
the other blocks are schematics with estimated wire loads.

## The u1 subcircuit on a single supply

The low-pass synthesis (Drakakis, Payne and Toumazou, Section V-A) needs node 1
to lose u1 = I03 exp((V2 - V1)/VT). Its translinear loop returns to node 1
through a junction whose emitter sits one VBE below node 1. Our capacitor nodes
sit only one VBE above vss, so that emitter would be at 0 V and there is no room
for a sink under it.

Fix: we note that u1 = I01 I03 / IC2, so u1 depends only on Q2's collector
current. The loop is closed on ground instead. A three-diode stack at I03
(D1 to D3) faces Ta, which carries IC2 straight from Q2's collector, the
follower F at If = I03, and Tx, whose collector sinks u1 from node 1. The loop
gives u1 = I03^3 / (IC2 If) = I03^2 / IC2. Q2's collector sits at two VBE, so
it needs no cascode. Ta needs one, with its gate one VGS above the stack.

## Shunt of the vl rail starved its sense device

The first rail shunt was 20u/0.6u. Its VGS was only 0.15 V above vl, so the
common-base sense transistor Qr ran at VCE = 0.16 V (first ac check with ideal
bias currents, tt). The shunt is now 4u/2u, which puts the sense collector near
1.5 V.

## Noise of the vl rail reached the output

With C1 and C2 on vss, any noise on vl (the emitter rail of the input and
output devices) reaches iout through a first-order high-pass of the filter's
own response. The 2 VBE reference of the rail, shared with the cascode-gate
stack, made 15 nA on its own and the total was 30.1 nA (.noise of the biquad
with ideal bias currents, tt, 1 kHz to 10 MHz).

Fix: C1 and C2 return to vl instead of vss. Every node of the core then moves
with vl, and the rail drops out of the noise (22.4 nA in the same run). The
capacitors are still grounded in the sense of the Bernoulli cell, on the core's
own ground.

## Self-heating network stalls the power-up transient

The first closed-loop runs stopped with 'timestep too small' near 0.35 us,
inside the VBIC thermal network of a diode in the cascode-gate stack while its
current was still near zero. The kit notes the same stall at zero current and
in the cold.

Fix: every npn13G2 instance has selft=0. A unit carries about 10 uA at up to
1.5 V, so it dissipates at most 15 uW and heats by far less than 0.1 K.

## Noise budget

The noise row needs at most 21.3 nA. The whole sign-off run (noise bench, tt,
schematic) gives 25.4 nA, 44.46 dB. The device breakdown below is from an
earlier noise run of the same circuit with ideal stand-ins for the PTAT block
(25.0 nA in total). The largest terms are the dac's i03
output (its degeneration resistor and PMOS, 8.3 and 5.9 nA), the output and
input devices (8.2 and 7.6 nA), and the core junctions at about 5.6 to 7.0 nA
each. The three-diode stack carries I03, and u1 goes as I03 cubed over If and
IC2, so noise on I03 enters u1 three times over. This is the first thing to
change.

## Operating points of the whole circuit

With the PTAT block in place, no operating point of the whole analog level
converged: Newton, gmin stepping and source stepping all stalled, and so did
ngspice's transient operating point in most of the settings tried. The PTAT loop
and its bias_ok logic, and the level-shifter latches, have zero-current or
metastable solutions. A transient operating point also leaves the input
network's 1 uF uncharged, so the dc current into iin read 18.4 to 19.6 uA and
the benches refused the run.

Fix: every bench that needs an operating point runs through `benches/run.py`.
It first runs the same circuit from the zero state at full supply for 20 us
(uic), then gives the deck every node's final level as a .nodeset and sets the
charged 1 uF to the input's dc level. The operating point then converges at
once at tt and slow_cold, and the dc current into iin is 20.00 uA.

That fix did not hold at fast_hot. In the whole sign-off run of 2026-12-22 the
seeded Newton iteration failed there (input_level of the cal bench: timestep
too small in the PTAT core's Q1 units), and step, drift at 105 C and one thd run
timed out while ngspice fell back through gmin, source and transient stepping.

What was run, on the PTAT block alone at fast_hot with its outputs loaded, each
time seeding Newton with the block's own solution (found by source stepping):
- Newton converges at -40, 27 and 60 C and fails at 80 and 105 C.
- At 105 C it still fails with reltol 1e-2, abstol 1e-9 or vntol 1e-3, with
  every rppd replaced by a plain resistor, and with the start-up leg, the
  bias_ok logic, the replica check or the output copies taken out one at a
  time. It converges with 2 Q1 units instead of 16, and with every block
  around the core taken out.
- The whole circuit: `.option noopiter` let source stepping find the right
  state at fast_hot but a wrong one at tt (22.6 uA out instead of 20.0 uA).
  ngspice's transient operating point from the zero state (optran) gave the
  right state on the cal bench's static deck at all three corners, and failed
  with timestep too small on the ac and step decks at fast_hot, with the
  supplies stepped or ramped.

So at 80 C and above this circuit has no operating point that ngspice's Newton
iteration reaches, whatever the seed. Fix for the transient benches (thd, step)
and for the input level of the cal bench: no operating point is solved. The
cal bench takes the input level from the settling run itself. thd and step get
the settled levels as .ic: the first operating point then holds every circuit
node and only solves the nodes inside the devices, which converged at
fast_hot, and the transient starts from the settled state (step deck at
fast_hot: 20.004 uA into iin, 19.96 uA out before the step). Sims of
2026-12-23 (schematic): step 4.72% (tt), 4.99% (fast_hot), 5.44% (slow_cold);
thd at fast_hot -55.1, -55.0 and -55.1 dBc at codes 0, 16 and 31, the three
runs together in 2.4 minutes, where the code 0 run had timed out after 8 in
the CI run of the earlier submission.

The .ac and .noise runs still need Newton. The ac bench's seeded iteration
converges at fast_hot (gain -0.05 dB in both whole runs); the cal bench's .ac
run at fast_hot (code 8, found by the search transient, which now runs) did
not, nor did the drift bench's at 105 C.

Fix: the cal and drift benches read the calibrated response from a transient
instead of an .ac run. The static deck with the code found starts from its
settled levels (.ic) and carries a 0.25 MHz reference tone and tones every
0.25 MHz from 5 to 30 MHz, 0.1 uA each with Schroeder phases; the amplitudes
over a 4 us window from 1 us give the response, and the cutoff is interpolated
as before. Against the .ac run on the same code (cal sims of 2026-12-23,
schematic): tt 10.0136 against 10.0251 MHz and 12.2534 against 12.2539 dB at
2 fc, slow_cold 9.8319 against 9.85 MHz. The tones read 0.1 to 0.2% lower; the
interpolation between tones accounts for less than 0.02% of it (Butterworth
response at 9.83 and 10.03 MHz), so the rest comes from the transient itself,
most likely the damping of gear integration at 0.5 ns steps.

## Calibration centring

The first whole-circuit calibration at tt, with Rthr = 16.4 Rptat (82 units),
ended at code 16 with the cutoff at 9.80 MHz (cal bench, tt). The crossing at
code 16 came 3.1986 us after the ramp started, against 3.2 us for count 64, so
the boundary between codes 16 and 17 sat just above code 16. The comparator's
11 ns delay and its 67 fF on Crep both slow the decision.

Fix: Rthr is 84 units. The search then ends at code 17 and the cutoff is
10.03 MHz (cal bench, tt), with the boundary half an LSB above the ideal code.

## Power-up stress on the vl rail's sense transistor

The cal bench's power-up shows 2.07 V across Qr, the common-base sense device of
the vl rail, at tt. The dac's iu output comes up before the cascode-gate stack
that biases Qr's base, so the shunt gate (Qr's collector) rises towards vdd
while vl is still low.

Attempt 1: an hv NMOS collector cascode for Qr on vcg3, with the shunt resized
to keep the cascode saturated. The shunt gate then sat at 2.7 V, the dac's iu
output ran out of headroom, and the untrimmed cutoff moved from 9.8 to 11.2 MHz
(ac bench, tt). A weaker shunt made it 14.1 MHz. The cascode was taken out again
and the row is listed. A cascode needs the shunt gate budget and the vl loop's
stability worked out together, which is the next step.

Earlier in the same work, a weak pull-up on the shunt gate (added so that vl
stays low while the dac is off) held that gate at vdd for the whole ramp. It was
replaced by a 30 kohm bleeder from vl to vss, which keeps vl below 0.6 V at the
full input current with the dac off.

## Blocks that the tool does not list

`benches/ptat_loop.sp` instantiates ptat_core, the PTAT block with its mirror
gate line split so that the loop can be broken. The tool copies only the listed
cells into a deck, so the deck includes `circuit/ptat.spice` itself.

## Mismatch spread of the calibrated cutoff

The sign-off run's ten fixed seeds at tt (cal bench, schematic, whole run of
2026-12-23 on a clean clone, response from the tone run) gave, for the nine
that finished: 9.49, 10.04, 9.90, 10.07, 9.85, 9.83, 10.26, 9.64 and
9.96 MHz (seeds 1 to 4 and 6 to 10). The mean is 9.89 MHz and the sigma
0.23 MHz (2.3%), against the 1.5% of the plan's error budget. The run of
2026-12-22, with the response from .ac runs, gave 9.50 to 10.27 MHz and 2.4%.
Codes ran from 7 to 26, so the loop's spread is about what the plan expected,
but what is left after the search is wider. Seed 1 ends just under the limit,
and the attenuation at twice the cutoff spreads from 11.3 to 13.3 dB, which
says that Q still moves with mismatch.

In the whole CI run of 2026-12-23 on a clean clone (commit e63aeb3), the nine
that finished gave 10.07, 9.91, 10.13, 9.83, 10.01, 10.10, 10.36, 9.76 and
9.64 MHz (seeds 1 to 4 and 6 to 10), with codes from 8 to 30.

Seed 5 never raised done. Its bias_ok stayed low, so the search never started.
The PTAT block's level check trips at 93.6% of the final current (a 4:28 pair on
1/16 copies), and the replica check compares 9 against 10 PMOS fingers. Both
margins are small against the kit's 10% area sigma a unit, so a mismatch sample
can hold bias_ok low for good. The checks need wider margins.

## Notes from the block checks

These come from each block's own test deck in tests/cases, run by hand with
`ngspice -b` and the kit's models at tt, slow_cold and fast_hot (schematic).

- The dac of this release, on a copy of its check deck with the kit's corner
  libraries, one run per corner. The deck itself still divides I01 by the first
  cut's 40 uA and compares the five outputs as if they were equal, so the copy
  reads k as I01 over 60 uA and takes each output against its share of the
  master (i01 to i03 over six, iu over four). k reads 0.698, 1.005 and 1.284 at
  codes 0, 16 and 31 at tt, against 0.700, 1.010 and 1.300 by design. At
  slow_cold and fast_hot codes 0 and 16 read within 0.001 of that and code 31
  reads 1.275 and 1.288. Over the three codes the outputs agree within 0.98%
  at tt, 1.16% at slow_cold and 1.12% at fast_hot. After a step from code 15
  to 16, with the copy filter shorted as during calibration, every output is
  within 0.2% of its final value after 0.74, 0.69 and 0.73 us (id, on the
  unfiltered gate line, after 0.56 to 0.69 us). Besides its outputs the block
  draws 31.5 to 31.6 uA from vdd at code 16 and 34.4 to 34.5 uA at code 31, the
  deck's 20 uA reference included.
- The comparator and the level shifter have not changed since the first cut,
  and their figures come from its runs. The comparator's input pair loads Crep
  with about 67 fF (1.5% of this release's three Crep units). Its delay is 10.8
  to 12.4 ns and its systematic offset under 1.03 mV at the three corners. When
  cal_en rises, cmp glitches high for about 6 ns while the ramp is still held
  in reset, and the 20-cycle wait hides it.
- The level shifter switches in 0.3 to 1.5 ns with 50 fF at every corner.

## The dac's cascode line

The dac's pmos cascodes take their gate vcasp from a 1u/8u diode on a leg at
Iref/16. In the first cut that leg was too weak for a code step. The cascode
sources jump at each step and pull vcasp with them, and i03, close to its
headroom limit, took 200 ns to settle (the run is not recorded). Fix: 1 pF
(XCvcasp) holds vcasp.

In the first cut that capacitor returned to vdd. On the 60 uA tree it then
held vcasp near vdd for 1 us at power-up, and gline fell to vss (the run is
not recorded either). The capacitor now returns to vss, so the pmos cascodes
are already on when the master starts.

The dac's other power-up faults, the late vcasn leg and the order of id against
the copies, are in "The 60 uA core, second round" and "The 60 uA core in the
release".

## Run times

One cal run at tt (power-up, search and the .ac run) took about 4 minutes of
one core in the run of 2026-12-22, and the transient from 0 to 40 us is most of
it, with a 20 ns largest step between clock edges. The whole CI run on a clean
clone then took about 23 minutes on 8 cores.

With the response read from tones, one cal run at tt alone took 6 minutes
(power-up settling, the search transient, a second settling run and the tone
transient; sim of 2026-12-23 with two other cal runs beside it). The whole CI
run on a clean clone of the release took 41.7 minutes on 8 cores (41 of them in
the sign-off run), over the 30 it aims at: the thirteen cal runs (three corners
and ten seeds) run eight at a time, and each took 14 to 16 minutes with seven
others beside it, the fast_hot one 24 (file times of the run folders). The
fast_hot run passed the 20 minute limit in the CI run before, and the limit is
now 40. Raising the search transient's largest step from 20 to 50 ns
did not shorten it (11.5 minutes against 8 to 10, with a CI run beside it), so
the step is set by the clock edges and the circuit, and it stays at 20 ns. The
tone transient (5 us at 0.5 ns steps) and the second settling run are what can
be shortened next.

## Stopband floor

The calibrated response (cal bench, .ac at tt, schematic, whole sign-off run of
2026-12-22, plotted then as the release's response plot) falls at 40 dB per decade to about
60 MHz and then flattens near -30 dB. No row of the specification reaches that
far (the 30 MHz tone of the system bench is 19.3 dB down, as a Butterworth
response should be), but for an ADC's anti-alias filter the floor is the
rejection that counts.

The path is the vl rail. The input current enters vl through Qin, and above the
rail loop's crossover (40 MHz) vl has about 940 ohm to ground. C1 and C2 return
to vl, so n1 and n2 follow it, but only as far as C2 against the parasitic
capacitance from n2 to vss (the sinks' drains and the wiring, about 2% of C2).
What is left appears across Qo's base and emitter. We probed it in an .ac run of
the 60 uA core below (extracted core, code 16, tt, `ac` deck with probes): at
100 MHz vl moved 939 V per A of input and Qo's base-emitter voltage 33 V per A,
against 1,332 V per A at 1 MHz, and the rejection at 100 MHz was -31.5 dB.

Attempt 1 lowered the rail's impedance with capacitance on vl (same tree and
deck, loop margin from the loops bench, tt):

| On vl | 100 MHz | Untrimmed fc | vl loop margin |
|---|---|---|---|
| nothing | -31.5 dB | 9.59 MHz | 46.6 deg |
| 100 pF | -44.8 dB | not read | 8.5 deg |
| 50 ohm rsil and 100 pF in series | -41.8 dB | 9.95 MHz | 27.3 deg |
| 100 ohm rsil and 50 pF in series | -39.6 dB | 9.81 MHz | settling run stopped |

The capacitance moves the rail's pole inside the loop's crossover, and it also
moves the untrimmed cutoff, so the rail is part of the filter's own response
near fc. A fix needs the rail loop designed around a large vl capacitance
(its dominant pole at vl, the shunt gate fast). That rail is built, see the
next section.

## The stiff vl rail

The old rail was a flipped follower: Qr (common base, 40 uA from the dac's iu)
sensed vl, and its collector node drove a 4u/2u nmos shunt. The sense node was
the loop's dominant pole, so above the 40 MHz crossover vl had about 1/gm of Qr
to ground. We read vl's impedance with an ac current into vl in the ac bench's
own deck (extracted core, code 16, tt): 128 ohm at 10 MHz, 598 ohm at 50 MHz
and 345 ohm at 100 MHz. With it the response was -31.5 dB at 100 MHz, 2 fc
sat at 11.47 dB untrimmed, and THD at 5 MHz and m = 50% (thd5 bench) was
-31.8 dBc.

The release turns the loop around. vl carries 200 pF of cap_cmim, which is
now the dominant pole, and the sense node is made fast and resistive above a
few MHz: 13 kohm in series with 3.1 pF to vss (a zero near 4 MHz), with 1 Mohm
across the 3.1 pF so that the integrator ends near 50 kHz. The shunt is four
npn13G2 units carrying Qr's 40 uA and the core's 40 uA of emitter current,
3 mS where the nmos gave 0.14 mS. An nmos follower (4u/0.5u, 2 uA into an
rhigh to vss) shifts the sense node down by one VGS to the shunt's base. The
bleeder is gone, because the follower and the shunt now clamp vl at power-up.
The loop then crosses near 26 MHz and vl stays under 34 ohm from dc to 1 GHz.

| Corner | vl at 5, 20, 100 MHz | 100 MHz | 2 fc, untrimmed | Untrimmed fc | Loop margin | THD 5 MHz |
|---|---|---|---|---|---|---|
| tt | 22.7, 31.9, 9.0 ohm | -44.4 dB | 12.18 dB | 9.19 MHz | 54.9 deg | -38.0 dBc |
| slow_cold | 21.7, 30.0, 8.2 ohm | -45.8 dB | 12.07 dB | 7.67 MHz | 53.0 deg | -41.3 dBc |
| fast_hot | 22.4, 33.8, 10.2 ohm | -42.3 dB | 12.42 dB | 11.19 MHz | 55.7 deg | -35.3 dBc |

These come from `signoff sim` runs of the ac, loops and thd5 benches on the
extracted core with the other blocks as schematics, code 16, and the
impedance and 2 fc from the ac bench's deck rerun with an ac current into vl
and a sweep of 50 points a decade. The ideal-rail probe of the review (vl held
by a source) gave -45.7, -46.8 and -43.4 dB at 100 MHz and 12.07 dB at tt, so
the rail now sits within 1.4 dB of it.

Failures on the way, each found by a bench:

- The first cut (npn follower from vdd, 10 kohm and 2 pF at sense, 100 pF on
  vl) gave -44.1 dB and -38.8 dBc at tt, but the loop bench stopped: the
  loop's phase at 1 kHz was -167 deg. The sense node's integrator pole lay
  below the sweep's start, and the double injection there is ill-conditioned
  (its voltage and current ratios came out +18,100 and -17,100 at 1 Hz). An
  ac run with the loop opened by 1 GH and 1 F instead gave 135.7 dB at 1 Hz,
  phase +14 deg, and agreed with the double injection above 100 Hz. Fix: the
  1 Mohm ends the integrator, so the dc loop gain is 68 dB and real, and the
  loop bench sweeps from 1 Hz instead of 1 kHz.
- The npn follower's collector sat on vdd, and the cal bench read 2.83 to
  2.96 V collector to emitter on it. Under a cascode on vcg3 it still read
  1.52 V at slow_cold during power-up, with its emitter low and its
  collector at vcg3 less one threshold. Fix: an nmos follower, which has no
  such limit. The largest power-up VCE is then 1.19, 1.34 and 1.08 V (cal
  bench, tt, slow_cold, fast_hot).
- The nmos follower's gain is only 1/n, about 0.77, so the rail's impedance
  at 5 MHz rose by a quarter and THD at tt fell to -37.7 dBc. With 13 kohm
  at sense the margin fell to 50.6, 48.4 and 52.1 deg with 150 pF on vl; with
  200 pF it is back near 55 deg at -38.0 dBc.
- Once the power and noise benches ran the trim search first, the power
  bench of `make power-codes` ran past its 6 minute limit at the searched
  code while other runs shared the cores (the search alone takes about
  3 minutes). Fix: both benches get 15 minutes.
- Qr at 30 or 20 uA (three or two units, iu scaled in the dac) would have
  saved 10 or 20 uA, but left THD at -37.3 and -35.9 dBc at tt. Qr keeps its
  four units.

The calibration does not see the rail. The search matches the ramp, which
copies the core's current onto Crep, and the rail lowered the cutoff that a
given current gives by 4%. At 77 units of Rthr the search still ended at code
18 at tt, now at about 9.55 MHz. Rthr is 80 units, which puts the search at
code 20 and 9.90 MHz at tt, 31 and 9.85 MHz at slow_cold, and 11 and 10.12 MHz
at fast_hot (cal bench, 150 pF on vl). At slow_cold the code runs out and
cal_fail rises, although the cutoff is met. The untrimmed cutoff at slow_cold
is 7.67 MHz, so that corner needs k = 1.32 against the dac's 1.30; centring
the corners inside the trim range is the next step of the design.

Two codes up cost about 16 uA. The cascode gate stack paid for it: its pb leg
(Mb1, Mb2) ran at the full 20 uA of icas only to make a gate voltage, and now
runs at 5 uA. The power bench then reads 1.969 mW at code 20 (tt).

THD at 5 MHz stays at -35.3 dBc at fast_hot, under the -37 dBc of its row.
The rail is not the cause: with vl held by a source the same bench gave
-36.6 dBc there, and with vl held and the bench source's 1 pF taken off the
input it gave -51.0 dBc (thd5 deck, fast_hot, code 16). The second harmonic
dominates (-35.6 dBc, the third -49.8). The input node swings by VT ln(1 + m
sin wt), and the current that the source's capacitance draws at 5 MHz is
lost to the filter with that logarithm's shape. It grows with VT/I, so it is
worst at 105 C. An input stage that holds iin at a fixed level would remove
it; it is not built, and the row's fast_hot figure is listed as pending.

The fast_hot figure over the attempts (thd5 bench, fast_hot, code 16):

| Attempt | THD at 5 MHz |
|---|---|
| old rail (nmos shunt, bleeder) | -34.3 dBc (review run) |
| npn follower from vdd, 12 kohm and 4 pF at sense, 200 pF on vl | -35.4 dBc |
| the release's rail (nmos follower, 13 kohm and 3.1 pF, 200 pF) | -35.3 dBc |
| vl held by an ideal source (bound for any rail) | -36.6 dBc |

From the last two rows without the source's capacitance (-51.0 dBc), the
core's own capacitance on iin is about a quarter of the 1 pF, so all of it
is worth at most 1.9 dB, and the rail of the release costs 1.3 dB against an
ideal one at this corner. A dc current added
to the input to lower VT/I would need a matched current taken off again at
the output, and the power row leaves about 30 uW, so neither is tried here.

The whole sign-off run of the release (`signoff run signoff/mamelo.toml` in
the working tree, 2026-12-24, circuit of commit 152af56, and the CI run of
commit cb1e9be, which gave the same figures) confirmed these figures with
200 pF on vl: the search ends on codes 20, 31 (cal_fail) and 11
at 9.89, 9.85 and 10.11 MHz with 2 fc 12.21, 12.16 and 12.35 dB down, and
CI's ten tt samples end on codes 12 to 26 (sigma 4.4 codes) at 9.67 to
10.20 MHz (1.6% sigma). `make power-codes` (tt, 2026-12-24) gave 1.44, 1.65,
1.86, 2.07 and 2.26 mW at codes 0, 8, 16, 24 and 31, so three of the ten
samples (codes 23, 23 and 26) would draw more than the 2.0 mW that the power
row holds at the nominal code.

The model bench of that run stopped at slow_cold: the model's search ended
on code 31 like the transistors', and the breakdown of the cutoff then looked
for the fractional code whose crossing lies on the sample, which is past 31.
Fix: the breakdown leaves quantization out when the target lies outside the
trim range, and the bench says so. The CI run of commit cb1e9be then gives
code 31 and 9.87 MHz at slow_cold against the transistors' 9.85 MHz (0.19%).

## Solver for the settling runs

The settling transient of the ac bench stopped with 'timestep too small' at
8.1 us in the PTAT's start-up device QS, at tt, once the core was changed (the
60 uA core below, extracted and schematic alike). The same deck with
`.options klu` ran to its end in 35 s. The settling runs and the search
transient of the cal bench (both from the zero state with uic) now use KLU.
KLU cannot take seeds: with a .nodeset or an .ic ngspice warns "KLU mode cannot
create a new element" and aborts the run ("out of memory"), as the step bench
at fast_hot showed. So the .ac, .noise, thd, step and tone decks keep the
default solver. In the whole CI run of the first cut on a clean clone, though,
the KLU settling run of the thd bench at slow_cold and code 31 stopped, so the
settling runs in benches/run.py went back to the default solver, which had run
every corner in the run before; only the cal bench's own search transient keeps
KLU. The ac bench at fast_hot still falls back on gmin and source
stepping and takes 3.4 minutes (-0.05 dB; `signoff sim`, schematic). With the
reworked PTAT block below the ac and loop benches at fast_hot converged from
their seeds. The settling runs later moved to first-order gear (see the 60 uA
core in the release), whose stop was in QS, a device the PTAT no longer has.

With the 96-unit u1 loop (704 npn13G2 units in the extracted core) the settling
runs are back on KLU, keep only their last 0.1 us, and use second-order gear.
On the ac bench's settling run at tt (2026-12-25, four variants side by side)
first-order gear took 265 s and 8,721 time points, a 50 ns largest step 257 s,
trtol=20 151 s, and second-order gear 62 s and 2,272 points. Its final levels
lay within 0.8 mV of first-order gear's on the comparator's idle nodes and
within 0.2 mV elsewhere, with v(src) the same to 0.1 uV, and the ac, step and
thd5 benches gave the same figures to the last printed digit at all three
corners (`signoff sim`, extracted core). reltol=1e-3 in the settling run alone
ran the tt run in a third of the time but stopped at fast_hot with 'timestep
too small' in a Q1 unit of the PTAT at 11.0 us, so reltol stays at 1e-4.

In the CI run of commit 1fe7d90 the cal bench's tone run of fast_hot sample 3
(CI's seed) fell to dynamic and then true gmin stepping for its operating
point, which holds every node at the settled levels, and ran on for more than
20 minutes. The same deck with first-order gear's levels, which differ from
second-order gear's by at most 0.54 mV (the comparator's idle nodes), solved
its operating point at once. The tone run at 80 C and above therefore starts
from a first-order settling run; every other settling run is second-order.

## Cal bench run time

One cal run at tt of the first cut took 9.4 minutes of one core (power-up
settling, a 40 us search transient, a second settling run and the tone run).
What was changed, each measured on the same tt run (schematic):

| Change | Cal run at tt |
|---|---|
| none | 9.4 min |
| search stopped 1.5 us after done, response from .ac below 80 C | 6.7 min |
| 20 MHz clock with tanh edges, 5 ns largest step | 4.1 min |

A 16 us stretch of the search transient took 10,496 time points with the
0.2 ns pulse clock, 9,264 with 1 ns edges and 2,513 with a sine clock: the
clock's corners are breakpoints, and the clock node carries no capacitance, so
a smooth clock costs no time steps at all. The bench clock is now
vddd/2 (1 + tanh(4 sin(2 pi 20 MHz t))), edges of about 3 ns through the same
50 ohm. The logic sees an edge at the first time point after it, at most one
largest step (5 ns) late, which bounds the crossing time's error at 0.16% of
the 3.2 us ramp. Code and done time were the same (code 17, 28.13 us against
28.13 us) with the pulse clock, with tanh edges at 5 ns and at 10 ns steps.

The .ac response is seeded by the levels of the code found. Seeds from the
code 16 settling run sent Newton to a wrong state at slow_cold (code 26:
18.5 uA out against 20.5 uA at the end of the search), which the bench's own
check refused. Those levels come from a 4 us run that starts from the code-16
settled levels at the code found, with the copies' gate filters shorted for
its first 2 us (resettled_levels in benches/run.py), in place of a second
power-up; the three corners gave the same codes and cutoffs both ways (14, 24
and 6 at 9.8359, 9.8272 and 10.048 MHz, Rthr at 72 units, 2026-12-24). At 80 C
and above the response still comes from the tone run after a whole settling
run. The .ac run at fast_hot converged from resettled levels on three runs
(nominal and seed-13 samples 1 and 2, 2026-12-25) and read 0.41 to 0.44% above
the tones, 10.089 against 10.048 MHz at the nominal corner; the bench keeps the
tones there.

## A core for the noise row

The noise row misses by 1.5 dB (44.46 dB at tt). The core junctions alone give
21.8 nA, so the core current has to rise. A core at 60 uA (k = 1) on 36 and 18
capacitor units (Crep 3 units) was built and measured: F's emitter current
from a copy of D1 (Tf) instead of a MOS sink, and the gate lines of the dac's
copies (40 kHz) and of the sinks (0.3 MHz) filtered while calibration is idle,
with switches on cal_en that short the filters during the search. It gave
19.72 nA, 46.65 dB and 1.934 mW at tt (noise and power benches, schematic), a
-0.16 dB gain and 9.62 MHz untrimmed.

It did not seem to start at every corner at first. We took the u1
loop to have a second stable state: with IC2 at zero, Ta's emitter rises, Tx turns
fully on and pulls n1 to ground, and Q2's base follows through Q01, so IC2
stays at zero. At fast_hot (codes 0 and 31) the 60 uA core fell into it during
the 10 us supply ramp (power-up decks of the static circuit, schematic): at
about 6.5 us, with vdd near 2.4 V, the vl rail collapsed (vl 0.19 V) while iout
spiked to 271 uA, and n1 stayed at 0.04 V. It did so with the filters shorted
through the whole ramp and with the MOS sink in place of Tf, so neither the
filters nor Tf are the trigger. The first cut's 40 uA core starts in the same
deck (n1 0.62 V, 19.9 uA out). Holding Tx's base low with an NMOS until 14 us
did not help either, because it saturates F and drags xh down. What starts the
latch is the power-up step of the dac outputs (see "Output current at power-up"),
so that step is the next thing to fix, together with a start-up check of the u1
loop at every corner and on both ramps.

A separate review of that core's text found, besides the latch: no NMOS
follower under a 3.0 V supply can give Ta 0.4 V at slow_cold (its collector
needs 2.0 to 2.07 V), a fourth VBE on the gate stack does not fit under 3.0 V at
-40 C (3.0 to 3.24 V), F is near saturation at fast and hot at 3.0 V, and at the
code that calibration lands on at tt (18) the power is 1.985 mW, with 4.5 uA
left. The 60 uA core is also the one that was drawn (146,920 um2, DRC clean,
LVS matched to its schematic). It is the core of this release (see below).

## Ramp copy mismatch

The ramp copy mirror (IC1 into a 50u/2u PMOS diode, 1u/2u copy at 1/50) spread
its output by 1.6% sigma over 40 mismatch draws of the mirror alone at tt; a
4u/8u copy with a 200u/8u diode spread it by 0.36%. The calibrated cutoff
follows the ramp current one for one, so the 1u/2u copy alone is most of the
2.3% sigma of the mismatch run. The larger mirror is in the 60 uA core's bias
block, which is in this release.

## The 60 uA core, second round

The 60 uA core, the PTAT supply detector, the vl rail cascode and the drawn
core were brought together again on one tree and run this round, each figure
below with the extracted core and the other blocks as schematics. At the end of
this round its power-up and its calibration still missed rows that the first
cut met (the last items); the next section takes them up.

- The fast_hot power-up latch was not a latch. The power-up decks of the
  earlier round used the core's schematic, which lost its wire loads when the
  core was drawn, and at tt and fast_hot they stopped with 'timestep too small'
  in the PTAT (8.7 us and 11.9 us, code 16) and printed the levels at the stop
  (n1 at 0.09 V). KLU, method=trap, reltol 1e-3 and rshunt stopped at the same
  instant. The same decks with the extracted core ran to their end and the core
  started at tt and fast_hot (code 16, 19.9 and 19.6 uA out), and with the
  filter hold below at slow_cold and fast_hot too (19.7 and 19.5 uA). Restarting
  from the printed levels left them at once, and a start-up aid built for the
  latch (a junction on n1 that draws current from xh) broke the settling runs at
  fast_hot, so it was left out.
- The extracted core's row dummies, ten npn13G2 units with every terminal on
  vss, stopped the seeded operating point at tt: the ac bench fell back on gmin
  and source stepping and passed its 6 minute limit, as did the noise bench.
  They carry no current, and layout/selft_off.py now leaves them out of the
  netlist. ac then converged at once: -0.18 dB and 9.59 MHz untrimmed at tt,
  -0.17 dB and 11.89 MHz at fast_hot.
- The cascode gate stack starved at every corner. Mb4, the NMOS diode between
  vcg4 and vcg3, sits with its source near 2 V and its threshold raised by body
  effect to about 1 V, so vcg4 sat at vdd (3.0 V at slow_cold, 3.26 V at tt) and
  the diodes under it carried almost nothing: vcg3 1.99 V, vref2 1.29 V and vl
  0.48 V at slow_cold, and F at 0.21 V collector to emitter. vcg4 now has its own
  quarter-current leg into vcg3, and at tt vl rose from 0.69 to 0.77 V. vcg4
  itself still runs out of room at slow_cold, where no NMOS cascode gate fits
  under 3.0 V.
- The dac's copy filter held the copies off through the slow_cold power-up: iout
  was 0 from 6 to 11 us, and when cal_en shorted the filter 1 us before the first
  ramp, the copies came on in one step (iout 698 uA, n1 at 0.05 V for 2.5 us), so
  the first trial of the search ran on a core still recovering. Both filters are
  now shorted from power-up until the PTAT's ok rises, and again while cal_en is
  high (biquad_bias, filter hold).
- iout spikes at power-up because of two faults in the dac. Its cascode line
  vcasn was fed from iref, so iref charged to 1.6 V before vcasn formed and the
  finger array pulled gline to 0.05 V. And the copies came up together, while
  id must charge the 5 pF sink gate filter at a sixth of I02's current, so I02
  flowed into n2 before the sinks were on and Qo carried about beta times I02
  (555 uA at tt, code 16, schematic core). The input cascode is now self-biased
  (iref is its gate, a 32 kohm rppd drops to the NMOS gate line) and id sits on
  the unfiltered gate line. With a timed window shorting the copy filter, the
  10 us ramp then stayed at or under 20.35 uA at every corner and codes 0, 16
  and 31 (schematic core). With the filter hold above in its place, id no longer
  leads and iout still reached 785 and 834 uA at slow_cold and fast_hot (code
  16, extracted core), and 808 uA at tt in a run that stopped in the PTAT at
  8.6 us, so the two fixes still have to be reconciled. On the
  1 ms ramp iout reached 220 uA at tt with either dac: i03 is out of headroom
  while vdd is between 1.6 and 2.5 V and I01 and I02 are already at full
  current, and iout goes as I01 I02 / I03 squared.
- The PTAT detector now trips at 2.94 V rising at slow_cold (block deck, 30 seeds:
  sigma 22 mV, 13 mV without seed 4, whose pcas leaves the core mirror 0.19 V).
  Against the biquad's own dropout it has no room: with the old gate stack the
  untrimmed gain at slow_cold was already 1% off its 3.6 V value at 3.04 V.
- The vl loop margin is 46.6 deg at tt (loops bench).
- With the dac change above, the noise bench at tt gave 18.95 nA, 47.00 dB, but
  from a transient operating point after Newton, gmin and source stepping had
  failed, so it does not count yet.
- Calibration is off centre, not off track. Static decks at code 16 (extracted
  core, cal_en high) put the ramp's crossing at 3.651, 4.328 and 3.027 us at tt,
  slow_cold and fast_hot, against 3.337, 3.941 and 2.691 us for a 10 MHz cutoff,
  so the crossing is 9 to 12% late at every corner while it follows 1/fc within
  3%. IC1 runs at 2.958, 2.952 and 2.977 times Iptat (3.03 expected), the copy at
  1.018 to 1.022 of IC1/50, and crep carries 0.33 to 0.34 pF more than its three
  capacitor units (the core's coupling to n1, n2 and vl, the wiring and the
  comparator). Before the filter hold the search had ended at codes 15, 15 and
  13 (9.42, 7.96 and 12.13 MHz), with its first trial spoiled as above; with the
  hold it ended at code 23 and 10.91 MHz at tt. With Rthr at 77 units the crossing moves to 3.349, 3.971 and 2.777 us, and the cal bench ended
  at code 18 (tt), code 28 with 10.16 MHz (slow_cold) and code 9 (fast_hot), but
  the response's settling run then stopped with 'timestep too small' in the
  PTAT at tt and fast_hot. The power-up transient of this tree stops in the PTAT
  at several instants that move with unrelated changes (Rthr, the dac), which is
  the next thing to find.

## The first attempt to bring the pieces together

Three pieces were built and run but left out at first, because the whole
circuit with the first two in it missed rows that the release meets (cal bench,
schematic, `signoff sim` of 2026-12-23): at fast_hot the search ended at code 9
with the cutoff at 10.563 MHz, over the 10.5 MHz limit, and at slow_cold done
never rose within 40 us. Their history is kept in the repository.

- PTAT block: bias_ok from a supply detector (a 3 VBE replica of the i03 stack
  against vdd less 0.7 V, about 50 mV of hysteresis), a 4 to 8 unit level
  check, and Q2's cascode gate raised by an rppd drop. On the block alone:
  bias_ok rose in 30 of 30 mismatch samples at tt (rising trip 2.81 V, sigma
  30 mV), trips of 2.81, 2.91 and 2.69 V rising at tt, slow_cold and fast_hot,
  Q2 at 0.55 V or more at every corner and crossing, ptat_startup 6.55, 7.13
  and 5.95 us, peak loop gain -11.0 to -11.8 dB, and Newton converging at 80
  and 105 C. The slow_cold trip sits only 91 mV under 3.0 V, which is the most
  likely reason that done never rose there. It also carries the planted fault
  that opens the start-up leg (994.9 us to settle at tt on a patched copy).
- vl rail: a 40u/0.6u collector cascode on vcg3 for Qr, which took the largest
  power-up VCE to 1.27 V at tt (cal bench), and a loop bench (Middlebrook
  double injection at the shunt gate): 57.6, 56.0 and 57.9 degrees at tt,
  slow_cold and fast_hot. It also raised the untrimmed cutoff at fast_hot from
  12.20 to 12.34 MHz, which moved the search at fast_hot to code 9.
- The 60 uA core and its drawing (above).

Two faults found in that work stood in the first cut too. The gate line vcg4
was in dropout at every supply (its source Mb3 carried 0.9 to 10.8 uA of the 14
to 28 uA it should, tt, 3.0 to 3.55 V). And the power-up spike of iout (173, 307
and 380 uA at tt, slow_cold and fast_hot) came from the dac: iref charged to
1.7 V before vcasn formed, so the master leg dropped out while the copies
conducted. Both are mended in the 60 uA tree (second round above).

## The 60 uA core in the release

This release carries the 60 uA core, drawn and extracted, with the PTAT supply
detector, the vl rail cascode and its loop bench, the filter hold and the dac
changes of the second round above. Every bench simulates the extracted core
(capacitance only, from `make extract`) and the other blocks as schematics with
estimated wire loads. What was changed this round, and why:

- Settling runs stopped in the PTAT. The cal bench's settling run at tt (static
  circuit, code 16, 10 us ramp) stopped at 8.63 us with 'timestep too small'
  and a step of 2.5e-20 s in a Q1 unit. At that instant the PTAT was static
  (its base node at 0.6712 V over the last 200 time points) and the core was
  starting (n2 falling). The same deck stopped at the same instant with
  itl4=100, with method=trap, with abstol 1e-10 and chgtol 1e-15, and with gmin
  1e-10, and ran to its end with first-order gear (maxord=1). The settling runs
  (benches/run.py) now use it; they only hand on their final levels.
- The search transient of one mismatch sample (tt, sample 8) stopped at 14.98 us
  in QS, the start-up leg's npn13G2, whose collector cs sat saturated at 17 mV
  with no capacitance of its own. With wire estimates of 5 to 10 fF on the
  PTAT's local nodes (cs, cb, cd, c2 and the rest) the same deck ran to its end
  (code 17, done at 29.18 us). The search keeps second-order gear and KLU.
- The iout spike at power-up. In the tt settling run the dac's master and every
  copy sat off from 6.3 to 7.0 us: the copy filter's 10 pF to vdd, shorted to
  gline by the filter hold, kept gline near vdd until the finger array had
  pulled it down. They then came on together, and the sink gate, whose 5 pF id
  charges at a sixth of a copy's current, followed 0.5 to 1.5 us behind, so
  I02 went into n2 with no sink under it: iout reached 808, 785 and 835 uA at
  tt, slow_cold and fast_hot (cal bench, code 16 then the search). Four
  fixes were run (cal bench, every corner, extracted core):

  | Fix | Codes (tt, slow_cold, fast_hot) | Cutoff, MHz | Largest VCE, V |
  |---|---|---|---|
  | none (filter hold from power-up) | 18, 28, 9 | 9.97, 10.15, 10.17 | 1.41, 1.55, 1.23 |
  | copies held off until ok, on through the 40 kHz filter when cal_en closes a slow-edged switch | 15, 15, 9 | 9.42, 7.96, 10.09 | 1.68, 1.81, 1.54 |
  | the same with 60 settle cycles in cal_sar instead of 20 | 18, 28, not run | 9.97, 10.15 | 1.68, 1.81 |
  | copies' cascode gate line held at vdd until ok, joined through a 0.3 us edge | 18, 28, 9 | 9.97, 10.16, 11.13 | 1.74, 1.80, 1.54 |
  | until ok, the copies follow the master through 150 kohm (1.5 us), so the sinks lead; the filter is shorted only while ok and cal_en are high | 18, 28, 9 | 9.97, 10.15, 10.13 | 1.20, 1.36, 1.05 |

  Held off until ok, the copies come on when vdd is already at its final
  level, and the core's start then drives VCE over 1.5 V. With the slow path
  they come on while vdd still rises, a little behind the sinks, and the static
  power-up has no overshoot at all (iout rises to its final level at every
  corner). The last one is built. Through the whole cal transient (power-up,
  search and 1.5 us after done, the sign-off run's decks run by hand with iout
  saved) iout peaked at 20.7, 21.2 and 20.3 uA at tt, slow_cold and fast_hot,
  against 19.79, 19.86 and 19.58 uA at the end, so within 7% of its dc level.
  Its settling runs need the calibration
  window: held only by the 40 kHz filter after ok, the copies had not reached
  their level 25 us into the settling run (18.88 uA out at tt, 17.67 uA at
  slow_cold), and the fast_hot response, read from a tone run that starts from
  those levels, gave 8.12 MHz. The settling run now raises cal_en from 11 to
  15 us, as cal_sar does once bias_ok has held, with the code held, and the
  fast_hot cutoff read 10.13 MHz.
- The cal bench checks that the search and the response run are the same
  mismatch sample by their dc output. The search reads it 1.5 us after done,
  while the gate filters that calibration shorted still settle from their
  switches' charge: it lay 0.9% above the response's operating point at tt and
  slow_cold. The check now allows 1.5%, which still refuses a wrong state of
  Newton's (10% in an earlier slow_cold run).
- At fast_hot the step bench's first operating point (every circuit node held
  at its settled level by .ic) no longer converged by Newton on this tree and
  fell back on gmin and source stepping, which took 3.1 minutes after a
  1.3 minute settling run, and the bench passed its 6 minute limit in a
  sign-off run with other runs beside it. The step deck of the tree before the
  slow path converged at once. Swapping the dac and bias blocks back, taking
  the PTAT's new wire loads out, or setting the comparator's and the ramp
  copy's idle nodes (the only settled levels that differ by more than 0.1 mV)
  to the earlier levels did not bring Newton back, and neither did replacing QS
  by an NMOS on nbias, so the operating point at 105 C is simply on the edge, as
  the PTAT block alone was (see "Operating points of the whole circuit"). The
  step bench's limit is now 10 minutes. The fallback gave 3.53% overshoot at
  fast_hot (step deck of the sign-off run, by hand).
- The 1 ms ramp case of the cal bench stopped 1.5 us after done, as the 10 us
  case does, but on the slow ramp done rises while vdd still climbs (at 901 us
  at tt and 820 us at fast_hot), so the run ended with 18.0 and 16.4 uA into
  iin and the bench refused it. That case now runs to the ramp's end.
- The power at the code that the search finds at tt (18) is 1.96 mW (the power
  bench's deck at code 18, settled at that code, by hand), against 1.91 mW at
  code 16 (power bench).

## Crossings

`make crossings` ran the ptat_start, ptat_loop, ac and cal benches of this
release at the crossings of the specification's ranges (2026-12-24, extracted
core): slow process cold at 3.0 V (slow_cold), fast process hot at 3.0 V
(fast_hot_3v0), MOS ff with the resistors, capacitors and HBTs at wcs, and MOS
ss with them at bcs. Every run finished and every row held.

| Crossing | Code | fc_cal, MHz | 2 fc, dB | t_cal, us | Largest VCE, V | Untrimmed gain, dB | PTAT settle, us | PTAT loop peak, dB | 100 MHz, dB |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 28 | 10.15 | 11.14 | 30.33 | 1.36 | -0.15 | 8.18 | -20.4 | -31.6 |
| fast_hot_3v0 | 9 | 10.14 | 11.49 | 29.88 | 1.02 | -0.17 | 7.42 | -11.1 | -32.2 |
| mos_ff_passives_wcs | 29 | 10.19 | 11.28 | 29.28 | 1.32 | -0.19 | 6.15 | -11.7 | -33.5 |
| mos_ss_passives_bcs | 8 | 9.97 | 11.51 | 29.08 | 1.10 | -0.17 | 6.51 | -11.1 | -30.5 |

The PTAT's Q2 units sit at 0.55 V or more collector to emitter at every corner
and crossing (0.553 V at fast_hot_3v0, settling runs of the ac bench), with the
base-collector junction reverse biased. The ends of the trim range are close at
two crossings: codes 28 and 29 of 31 where the capacitors and resistors are
slow, and 8 where they are fast.

## Calibration below the supply detector's trip

The dropout bench (cal.py dropout, row search_waits_for_supply) runs the whole
circuit from power-up with vdd ramped to 2.7 V and held there for 40 us, under
the supply detector's rising trip at every corner. In `signoff sim` runs of
2026-12-24 (extracted core) cal_en never rose at tt, slow_cold or fast_hot. The
biquad's dc gain at the end of those runs was 0.984 at tt and fast_hot, where
2.7 V is still enough, and 1.78 at slow_cold, where its stacks are out of
headroom, so the search waits exactly where it must. bias_ok itself rose above
vddd/2 for a moment in all three runs: when the PTAT starts, its ok output
pulses high before the supply comparator, biased from the same PTAT, has
formed its own output (ok was at 1.36 V at 6.2 us, 2.08 V at 6.3 us and 0 again
at 6.5 us in a tt settling run of the tree before the slow path). cal_sar waits for 20 cycles of bias_ok and ignores the pulse,
but the detector should hold ok low until its comparator is biased, and the
item is listed.

## Mismatch spread and its sources

In the sign-off run of an earlier circuit (6 units in each u1 junction, Rthr at
80 units) CI's ten samples at tt calibrated to 10.07, 9.98, 10.02, 9.70, 10.24,
9.74, 10.08, 10.34, 10.02 and 9.93 MHz (samples 1 to 10, codes 9 to 24), a
1.95% sigma, and every sample met fc_cal_mismatch. `make mismatch30` on the
same tree (seeds 70001 to 70030, 2026-12-24) gave 29 cutoffs from 9.66 to
10.39 MHz, mean 10.04 MHz and 1.61% sigma. Sample 70005 stopped in QS with
'timestep too small' at 18.6 us of its search, the second such stop (CI's
sample 8 had stopped there at 15.0 us before the PTAT's wire loads). Two samples
ended with 10.97 and 11.04 dB at twice the cutoff, against 11.0 dB for the
lowpass row, which is held at the corners and not on samples.

We split the spread by source with a proxy of the search: one static run per
sample at code 16 gives the ramp's crossing time t16 and the untrimmed cutoff
fc16 (.ac), and the calibrated cutoff is close to fc16 t16 / 3.2 us, since the
search scales k until the crossing sits on count 64. On CI's ten samples the
proxy's error against the cal bench was 0.22% rms (worst -0.48%), and its
codes matched the bench's on the three runs where both were read. The
mismatch libraries were then switched on one device family at a time (seeds
1 to 8, capacitors 1 and 2), and the proxy's cutoff was split exactly into the
threshold (vthr, ithr on Rthr), the core against the ramp copy and Crep, and the
comparator.

| Source | Samples | Sigma, % | Threshold | Core against ramp | Comparator |
|---|---|---|---|---|---|
| all mismatch | 10 | 1.86 | 1.28 | 1.09 | 0.27 |
| HBT only | 8 | 1.77 | 1.31 | 1.55 | 0.03 |
| MOS only | 8 | 1.62 | 0.96 | 0.56 | 0.33 |
| resistors only | 8 | 0.24 | 0.28 | 0.05 | 0.00 |
| capacitors only | 2 | 0.02 | 0.00 | 0.03 | 0.00 |
| quantization of the search | 10 | 0.54 | | | |

The families add in squares to 2.4% against 1.86% with all on, within the
sampling error of eight samples (about 25% on a sigma). The largest terms:

1. The PTAT pair's delta-VBE, about 1.3%. With the kit's 10% area sigma a unit,
   16 against 128 units give 2.7% on the area ratio, 0.7 mV of delta-VBE and
   1.3% on Iptat, which is the HBT runs' threshold term.
2. The core's translinear junctions against the ramp copy, about 1.5%. The
   junctions move the untrimmed cutoff by 12% sigma, and the ramp copy of IC1
   tracks all but this.
3. The PTAT's MOS mirror and the ithr copy, about 1.0%, not split between them.
4. The MOS in the core and ramp path (the ramp copy mirror, the dac's copies and
   the sinks), 0.56%, and the search's quantization, 0.54%.
5. The comparator, 0.3% (its crossing-to-output time spreads by 9 ns around
   11 ns), Rthr against Rptat 0.24%, and Crep against C1 and C2 0.02%.

No fix was built for these terms, since the row now holds on every sample that
finished. The next steps would be more units in the PTAT pair and in the core
junctions, and longer devices in the PTAT mirror. Splits inside a family were
not run, nor any corner but tt. The proxy and the family runs were scratch
scripts and decks, not part of the repository.

With 96 units in each u1 junction and Rthr at 73 units, CI's ten tt samples
(CI run of 749c7ba) end on codes 14 to 18 at 9.83 to 10.25 MHz, 1.3% sigma.

## Mismatch of the core's junctions, group by group

The kit draws every npn13G2 instance's area with 10% sigma whatever its Nx,
so a junction of n units carries 10%/sqrt(n). We found each junction group's
weight by growing the group's area by 10% (Nx = 1.1 on every unit of the
group, no mismatch library) and reading the ramp's crossing time at code 16,
the untrimmed cutoff, the passband gain and the attenuation at twice the
cutoff. Each run was one static search step and one .ac run on the schematic
core at tt (scratch script around the cal bench's own functions, 2026-12-24;
nominal 3.372 us, 9.309 MHz, -0.18 dB and 12.12 dB). The weights are the
change in the logarithm per unit change of the logarithm of the area.

| Group | Units | Crossing | Cutoff | Gain, dB for +10% | 2 fc, dB for +10% |
|---|---|---|---|---|---|
| D2, D3 | 6 each | +0.98 | -1.01 | +0.81 | -0.62 |
| Ta, F, Tx | 6 each | -0.98 | +0.96 to +0.98 | -0.81 | +0.60 to +0.62 |
| Tf | 6 | +0.98 | -1.02 | +0.81 | -0.62 |
| D1 | 6 | 0.00 | 0.00 | 0.00 | 0.00 |
| Qin, Q01, Q02 | 4, 6, 6 | 0.00 | 0.00 | -0.83 | 0.01 |
| Q1, Q2, Qo | 6, 6, 4 | 0.00 | 0.00 | +0.83 | -0.01 |
| C1 | 36 | 0.00 | -1.03 | 0.00 | -0.62 |
| C2 | 18 | 0.00 | -0.01 | 0.00 | +0.57 |
| Crep | 3 | +0.95 | 0.00 | 0.00 | 0.00 |

Six groups of the u1 loop (D2, D3, Ta, F, Tf, Tx) scale u1, and with it the
cutoff, one for one. D1 cancels, because it is both in the loop and the
reference of Tf. The ramp copies IC1, whose dc level moves with u1 exactly as
the cutoff does, so these six leave the calibrated cutoff alone but move the
code. At 6 units each they give the code sqrt(6) x 4.1% = 10% sigma, which is
the 4 to 5 codes of CI's samples. The same six move Q (0.27 dB sigma each on
2 fc, 0.65 dB together), which is why mismatch samples reach the lowpass
row's 11.0 dB. The six groups of the signal chain (Qin, Q1, Q01, Q2, Q02, Qo)
set only the gain, and with the u1 loop they give the gain about 1.3 dB sigma
(the review measured 1.4 dB over eight samples). The capacitors' own
mismatch is small, so they do not count here.

The trim range leaves little for mismatch. The corners take the cutoff over
the R C spread of the kit, about a factor 1.45 between slow_cold and
fast_hot, out of the dac's 1.86 (0.7 to 1.3). With tt centred on code 14,
slow_cold on 24 and fast_hot on 6 (next section), the code's sigma must stay
under about 3.4% of k for three sigma to stay inside codes 1 to 30 at both
corners. With 6 units a group it was 10%. Each u1 group now has 96 units
(2.5% of k from the six groups together), see "The trim range over mismatch
at slow_cold and fast_hot". The signal chain keeps its 4 and 6 units, so the
gain's spread over mismatch is unchanged.

## Centring the trim range

With Rthr at 80 units the search ended on code 20 at tt, and slow_cold needed
k = 1.32, past the dac's 1.30. The corners are a fixed ratio apart, so we
moved all three down together. C1 and C2 went from 36 and 18 units to 32 and
16, which raises the cutoff that a given trim current gives by 9/8, and Rthr
went from 80 to 72 units, which shortens the crossing that a given current
gives by the same 8/9. The calibrated cutoff stays where it was and k falls by
8/9. The cal bench on the extracted core (`signoff sim` at tt, slow_cold and
fast_hot, no samples, 2026-12-24) then ended on codes 14, 24 and 6, at 9.94,
9.93 and 10.14 MHz, with 2 fc 12.22, 12.15 and 12.34 dB down and cal_fail low
everywhere. This leaves 10 codes above slow_cold and 5 below fast_hot, which
a code sigma of 10% of k (the mismatch of the u1 loop's six junction groups
at 6 units each, see above) does not cover at three sigma.

At the lower code the power and noise benches (tt, extracted core, each with
its own search, which found code 14) read 1.809 mW against 1.969 mW at code
20, and 46.46 dB of SNR (20.17 nA) against 46.79 dB (19.41 nA). The drift
bench held code 15 and read 9.96 to 10.23 MHz from 105 C to -40 C, and the
model bench agreed with the transistors within 0.09% at code 14.

The same bench on the schematic core with 64 units in each u1 group and four
times the signal chain's units (576 units, same 32 and 16 capacitor units
and 72 units of Rthr) ended on codes 13, 22 and 4 at 9.97, 9.84 and
9.89 MHz. It missed vce_startup at 1.72 V at slow_cold and 1.52 V at tt
during power-up, so that core needs its power-up looked at before it can be
drawn.

The CI run of commit 3ea28d3 (clean clone, `HOME` empty, `CI=true bash
.ci/run`, 2026-12-24, with other runs beside it for most of its 29.5 minutes)
ended `SIGNOFF PASS` for the drawn core and `SIGNOFF OPEN` for the whole
circuit, 24 of 25 rows met, the open one the pending fast_hot figure of
thd_5mhz (-35.0 dBc). Its ten tt samples ended on codes 14, 13, 9, 14, 16, 23,
11, 6, 9 and 12 at 9.93 to 10.20 MHz. The 100 MHz response read -40.15 dB at
fast_hot (code 16) against -40 dB, close to its limit, because the smaller
capacitor array raises the untrimmed cutoff at code 16.

## The trim range over mismatch at slow_cold and fast_hot

Failure. The cal bench on the extracted core, six fixed-seed mismatch samples
at slow_cold and six at fast_hot (`signoff sim`, seeds 1 to 6, commit 09aebef,
2026-12-24), ended on codes 23, 22, 17, 25 and 31 at slow_cold, and sample 4
never calibrated, because bias_ok never rose (next section). Sample 6 ended
on code 31 with cal_fail high at 9.494 MHz, under the row's 9.5 MHz. At
fast_hot the codes were 5, 5, 1, 5, 7 and 13 (10.00 to 10.25 MHz). The code's
sigma was 5.1 codes at slow_cold and 4.0 at fast_hot, about 10% of k, so three
sigma reached past both ends of the range. CI sampled only at tt, where 14
codes lie on either side of the nominal code, so it never showed this.

Cause. The six junction groups of the u1 loop (D2, D3, Ta, F, Tf, Tx), 6
units each, move u1 and the code one for one (previous sections).

Fix. Every junction of the u1 loop, D1 included, has 96 npn13G2 units, twelve
instances of an eight-unit cell (npn8 in the core netlist). By the weights
above the six groups then give the code 2.5% of k. The signal chain keeps its
4 and 6 units. The layout spreads each matched set of groups over rows of 48 units, fourteen u1
rows interleaved about a common centre line: the core grew from 392.1 x
374.7 um to 413.9 x 507.0 um, and its extraction holds 738 npn13G2 (704 units
and 34 dummies), DRC clean and matched in LVS.

Four more failures came with the larger loop, each found on `signoff sim`
runs:

1. Power-up stress. The dac's copies reach the core 1.5 to 3 us after the
   sinks, and the 96-unit D1 to D3 stack charges slowly on its own. Until
   then Q2 pulls xh to vss while the cascodes already hold cta and cf up,
   which put 1.59 V on Ta at slow_cold and 1.35 V at tt (schematic core). A
   quarter of the master, from the fast gate line (XMPst, 5u/2u), now feeds
   i03 through XMSst until en rises, and the largest power-up VCE fell to
   1.05, 1.16 and 0.98 V at tt, slow_cold and fast_hot.
2. Seeded operating points. With .ic seeds the thd deck at tt and code 31 and
   at fast_hot and code 0 fell through gmin and source stepping. A shunt of
   1e14 ohm on every node (`rshunt`, the [spice] options of the configuration)
   gives them a solution; at code 16 THD read -56.5531 dBc with it against
   -56.5529 dBc without, while 1e10 ohm moved it to -57.8 dBc.
3. The drawn core's cutoff. The u1 nets carry 0.5 to 1.1 pF each in the
   extraction, against about 70 fF before, which put the drawn core's
   untrimmed cutoff 2.7% below its schematic (core_ac at tt, 10.36 against
   10.65 MHz). With Rthr at 72 units the calibrated cutoff of ten seed-13
   samples at slow_cold fell to 9.67 MHz (mean 9.79 MHz); 76 units overshot
   (10.41, 10.47 and 10.51 MHz at the nominal corners). Rthr is 73 units.
4. A simulator stop. Sample 130003 at fast_hot stopped with 'timestep too
   small' at the dac's nfix node at 24.6 us of its search. The finger array's
   nodes under the cascodes now carry wire estimates of 2 to 5 fF, and the
   same deck runs to its end.

Result. The cal bench on ten seed-13 samples at slow_cold and ten at fast_hot
(the `signoff sim` of `make mismatch-corners`, run one corner at a time,
Rthr 73 units, extracted core, 2026-12-25):

| Corner | Nominal code | Codes of the ten samples | Code sigma | Cutoff, MHz | Misses |
|---|---|---|---|---|---|
| slow_cold | 25 (9.99 MHz) | 25, 25, 26, 24, 24, 25, 27, 25, 25, 25 | 0.88 | 9.69 to 10.25, mean 9.95 | none |
| fast_hot | 6 (10.05 MHz) | 6, 7, 7, 6, 5, 7, 7, 7, 7, 7 | 0.70 | 10.01 to 10.48, mean 10.13 | none |

No sample raised cal_fail. The nominal code plus and minus three sigma spans
22.4 to 27.6 at slow_cold and 3.9 to 8.1 at fast_hot, inside 1 to 30. The
measured code sigma, 1.4% of k at slow_cold and 1.7% at fast_hot, lies below the 2.5% that
the weights give for the six groups; ten samples know a sigma to about a
quarter. The cutoff's own spread (1.9% and 1.3% sigma) is the threshold and
ramp terms of "Mismatch spread and its sources", which the trim does not see.
The fast_hot run's settling runs used first-order gear up to sample 7 and
second-order gear from sample 8, and the tone runs of samples 8 to 10 started
from second-order levels, where the bench now takes first-order ones (see
"Solver for the settling runs"); the slow_cold run is the bench as it stands.
CI's own row (fc_cal_mismatch_corners) runs three samples a corner with CI's
seed.

Cost. The 704 units made every whole-circuit bench slower: the CI run of
commit cb8e34e took 73.6 minutes and 372 CPU minutes on 8 cores. Second-order
gear cuts each settling run to about a quarter of its time steps ("Solver for
the settling runs"), but the CI run of commit 749c7ba still took 83.1 minutes
and 453 CPU minutes, about 190 minutes on 2 cores, over the 120 that CI must
stay within there (see "Run times of this release"; listed in
signoff/pending).

The 5 MHz distortion at fast_hot (thd5 bench, code 16) was -35.02 dBc before
(commit 09aebef) and is -34.89 dBc after (tt -37.20, slow_cold -39.97 dBc); it stays in
`signoff/pending`.

## The supply detector's trip over mismatch

Sample 4 of the slow_cold run above never raised bias_ok. At slow_cold the
PTAT core's mirror runs in its linear region on 0.19 to 0.30 V of source-drain
voltage, which pcas sets, and pcas spreads by about 40 mV with the single-unit
XQB. The uncascoded copy XMPIP that feeds the detector's divider therefore
followed pcas rather than Iptat, and sample 4 carried 13% more current, which
put its rising trip at 3.04 V, above the 3.0 V supply. XMPCIP (0.7u/1u, gate
on pcas) now holds the copy like the core's own outputs; at that size the
copy's dependence on pcas cancels at slow_cold and fast_hot
(tests/cases/ptat_trip_pcas.sp moves pcas with a current and prints the trip).
On the block deck the rising trip at slow_cold went from 2.946 V mean, 24.7 mV
sigma and 3.038 V worst (seeds 1 to 20) to 2.926 V, 10.2 mV and 2.947 V
(seeds 1 to 40); at fast_hot the sigma went from 33.8 to 17.6 mV. The nominal
trips are 2.892, 2.926 and 2.857 V rising at tt, slow_cold and fast_hot.

## The input buffer, not in the release

A super-diode in front of the core (Qin's collector on the input pin, its base
on a new core port driven by a one-unit npn sense device, a 1:1 pmos mirror
and an 8.3 kohm and ten-diode load) holds the input node still against the
bench source's 1 pF. On the extracted core at code 16 it gave THD at 5 MHz of
-41.6, -45.3 and -38.4 dBc at tt, slow_cold and fast_hot, with 54.1, 49.1 and
54.7 deg of margin in its own loop. With C2 raised to 17 units to take back
the Q that it adds, the cal bench ended on codes 14, 24 and 6 at 10.06, 10.01
and 10.30 MHz with 2 fc 12.32 to 12.34 dB down. The CI run of that circuit
(commit ff3b1eb, kept apart from the release) read -39.1 dB at 100 MHz at
fast_hot (code 16) against the -40 dB that the rejection row holds, with
-43.9 and -41.7 dB at tt and slow_cold, so the buffer is not in the release.
Its 1.5 kohm series resistor and the smaller capacitor array each lift the
stopband, and that has to be won back before it can land.

## Calibration on the 1 ms ramp

`make slow-ramp` ran the cal bench with vdd and vddd ramped over 1 ms and 0.5 ms
(2026-12-24, extracted core). On
that ramp bias_ok rises while vdd still climbs, near 2.9 V, and done rose at
901 us at tt, 998 us at slow_cold and 820 us at fast_hot. The search found the
codes of the 10 us ramp (18, 28 and 9), the cutoff at the code found was 9.97,
10.15 and 10.13 MHz, and the largest VCE was 1.09, 1.19 and 0.89 V. The first
tt and fast_hot runs stopped 1.5 us after done and the bench refused them for
the input current (see above); the figures are from the runs to the ramp's
end.

The output current does not come up cleanly on that ramp. In the tt run, run
again by hand with iout saved, iout rose to 302 uA at 701 us (vdd 2.31 V,
iin 13.5 uA) and fell to its level of 15.8 uA by 800 us. That figure is of the
release of that date, before the stiff vl rail and the 5 uA pb leg, and does
not stand for this release, of which no figure is recorded. Between vdd of about
1.0 and 2.3 V the dac's i03 is short of headroom under its three-diode stack
while I01 and I02 are already at their current, and iout goes as I01 I02 over
I03 squared. Holding every copy off until ok would end it, but the three
variants of that above took the largest VCE on the 10 us ramp to 1.68 to
1.81 V, because the core then starts on a supply already at its final level.
The item is listed.

A run of the same 1 ms ramp deck at tt to 620 us, with bias_ok, cal_en and
rst_n saved (scratch deck from the cal bench's own functions, extracted core,
2026-12-25), shows bias_ok high once from 249.7 to 252.3 us, at vdd 0.82 V and
vddd 0.60 V, 52 clock cycles, while rst_n is still low (it rises at 500 us);
cal_en stays low to the run's end. Were rst_n released before that pulse,
cal_sar would start a search on it and abandon it when bias_ok falls
(signoff/pending, bias_ok_glitch).

## The start-up device QS

QS, the first start-up leg's npn13G2 on the PTAT's base node, sat in deep
saturation once the PTAT ran (collector at 17 mV), because its pull-up was a
leak of well under 1 uA. Two search transients stopped there with 'timestep too small': CI's
sample 8 at 15.0 us before the PTAT's local nodes had wire loads, and sample
70005 of the thirty-sample run at 18.6 us with them. We tried an NMOS on nbias
in its place (2u/4u, a copy of the nbias leg). It ran sample 70005 to its end,
but in the whole CI run of that commit (clean clone, 2026-12-24) the PTAT loop
bench gave +0.25 dB at tt and +13.9 dB at fast_hot at 1 kHz, against -6 dB,
because the start leg then follows the mirror gate and closes a second loop
onto the diode node, and CI's sample 2 ended at code 31 and 8.84 MHz. It was
taken out again.

QS has since been replaced. The leg now senses the Q1 branch through a PMOS copy
of four units with its own cascode (gates on gate_in and pcas), which pulls node
run up against a leak of four 0.5u/100u NMOS devices in series, and an inverter
drives start. Once the PTAT runs, the copy sits in its linear region with run
within 0.1 V of vdd, start is at vss, and the two pull-downs on the diode node
and pcas are cut off at VGS = 0, so no device of the leg is saturated and none
sees the loop. The block's supply current at tt moved by under 0.1 uA, since the
leak (about 0.4 uA) takes the place of the old pull-up.

Three earlier versions failed, each on a schematic run of `signoff sim` at tt,
slow_cold and fast_hot:

1. A copy on gate_in alone gave the PTAT loop bench -0.87 dB (tt) and
   +12.6 dB (fast_hot). The bench solves a second operating point for its .ac
   run with the gate held, and that one landed with the core at zero current
   and pcas near vdd, a state that a held gate reads as running. The cascode
   on the copy closes that gap (-11.8, -12.5 and -13.2 dB). The NMOS on nbias
   tried before may have failed the same way.
2. With the long leak alone, the leak fell to 0.07 uA at 2.5 V on the 10 us
   ramp, start let go at 4% of the final current, and the ramp at fast_hot
   took 9.3 us to settle. While start is high, a short NMOS (XMNLS) now
   bypasses three of the four leak devices, for about 1.5 uA at full vdd.
3. The core then started at 1.44 V, about 1 us before the large nbias gates
   were charged, and vlow read a good supply until then, so bias_ok pulsed at
   4 us on the fast_hot 10 us ramp. An NMOS on nbias (XMSI_NB) in series with
   the inverter's pull-down now holds start until nbias is up, and 50 fF on
   run keeps the copy's drain junctions from lifting it on a fast ramp.

The figures of the final leg (schematic, `signoff sim`):

| Bench | tt | slow_cold | fast_hot | With QS |
|---|---|---|---|---|
| ptat_start, settle (us) | 5.80 | 8.22 | 6.19 | 6.32, 8.18, 6.15 |
| ptat_loop, peak gain (dB) | -17.2 | -12.5 | -10.8 | -12.0, -20.4, -10.8 |
| dropout, bias_ok and cal_en at 2.7 V | never rose | | | never rose |

The planted start-up fault (the inverter's pull-up cut from start) fails
ptat_startup at every corner (998.9 us at tt, 994.0 us at fast_hot, and no
bias_ok edge at slow_cold). The cal bench ran the five seed-7 samples at tt
(seeds 70001 to 70005) to their ends, sample 70005 included, with codes 31, 18,
12, 19 and 12 and cutoffs of 8.96, 10.15, 10.06, 9.91 and 9.98 MHz. Sample 70001
ended on code 31 with cal_fail high. Note that the added devices shift the
mismatch draws of every device instanced after the leg, so these five circuits
are not those of the thirty-sample run above. Five samples at fast_hot with
seed 11 (seeds 110001 to 110005) ended on codes 9, 10, 8, 9 and 12 at 9.81,
9.90, 10.00, 10.21 and 10.13 MHz, none with cal_fail.

## Run times of this release

Before the model, logic and flow benches, the whole CI run (`HOME` empty,
`CI=true bash .ci/run` on a clean clone of commit 951652d, 2026-12-24, 8 cores,
nothing else running) took 14.75 minutes
and 98 CPU minutes: pytest, the drawing and extraction of the core, the drawn
core's sign-off (DRC, LVS, extraction, core_ac and the layout fault, under a
minute), and the whole circuit's sign-off run (spec 12.8 minutes, faults
1.5 minutes). On 2 cores the same CPU time comes to about 50 minutes. The
longest single runs, from the run folders' file times: drift 5.8 minutes (three
temperatures), system 4.8, thd 4.2 (fast_hot, code 16, whose first operating
point falls back on gmin and source stepping), step 4.0 (fast_hot, the same),
cal 3.5, dropout 2.0, loops 1.3, ac 1.1, power 1.1 and noise 1.0. The
make targets outside CI ran with other runs beside them: crossings about
35 minutes, mismatch30 about 35 minutes, and the 1 ms ramp 40 to 55 minutes a
corner.

The whole CI run of commit 593cf6f (`HOME` empty, `CI=true bash .ci/run` on a
clean clone with shared/ beside it, 8 cores, 2026-12-24) took 27.8 minutes and
153 CPU minutes, and ended `SIGNOFF PASS` for both configurations. The whole
circuit's sign-off took 19.1 minutes for the rows (the model bench 4.5 minutes
a corner, the flow about 1.5 minutes) and 8.1 minutes for its three planted
faults (the ramp-copy fault reruns the cal bench at every corner). On 2 cores
the same CPU time comes to about 80 minutes.

With the stiff vl rail, the thd5 bench and the trim search inside the power
and noise benches, the whole CI run of commit cb1e9be (`HOME` empty,
`CI=true bash .ci/run` on a clean clone with shared/ beside it, 8 cores,
nothing else running, 2026-12-24) took 19.0 minutes and 110 CPU minutes, and
ended `SIGNOFF PASS` for the drawn core and `SIGNOFF OPEN` for the whole
circuit, whose only open item is the fast_hot figure of the thd_5mhz row. The
whole circuit's rows took 12.9 minutes and its faults 5.7 minutes. On 2 cores
the same CPU time comes to about 55 minutes. A sign-off run in the working
tree an hour earlier, with three long make targets beside it, took 26 minutes.
The same CI run of commit 371c015 (bench scripts tidied, no circuit change)
took 23.9 minutes and 139 CPU minutes with the same figures and the same last
line, the rows 16.7 minutes and the faults 6.6 minutes, so a run on this
machine varies by about a quarter.

With 704 units in the core the whole CI run of commit cb8e34e (`HOME` empty,
`CI=true bash .ci/run` on a clean clone, 8 cores, 2026-12-24, a second run on
two other cores beside it) took 73.6 minutes and 372 CPU minutes. The cal
bench's 21 runs took 201 minutes of that, the thd bench 45 and the model bench
40. With second-order gear in the settling runs and three samples a corner in
the far-corner mismatch row instead of four, the CI run of commit 749c7ba (the
same way, 8 cores, nothing else running, 2026-12-25) took 83.1 minutes and
453 CPU minutes (user and system time of the whole run), with exit status 0:
the whole circuit's rows 55.6 minutes, its three faults 25.4 minutes (the
ramp-copy fault reruns the cal bench at every corner, 14 minutes at fast_hot).
The two runs were not made alike (the earlier one had a second run beside
it), so they do not show what each change saved. On two cores (`taskset -c
0,1`, the same commit, its first 24 minutes beside another CI run on the other
six cores) the build,
pytest and the drawn core's sign-off took 3.3 minutes and a cal run at tt
7.4 to 9.8 minutes; at that pace, and from the 453 CPU minutes, the whole
run needs about 190 minutes, over the 120 it must stay within; that run was
stopped once its first six cal runs had ended. The largest costs are the cal bench's search transient (about
3.4 minutes a run on an idle core, 27 of them with the faults, the drift,
dropout and system benches), the thd bench's nine runs and the five static
searches of the power, noise and model benches (five 6 us crossing runs at
2 ns steps each). On 2026-12-25 the power bench's search ran past its
15-minute limit in `make power-codes` with the machine loaded (its five
fixed-code runs read 1.436 to 2.260 mW), and took 14 minutes in the CI run of
1fe7d90, so the power, noise and model benches now have 30 minutes.

## The model

mamelo/model.py is the model of the calibrated cutoff, the noise and the
distortion. It solves the core's junction equations (every junction a group of
unit npn13G2 with VBE = n VT ln(IC/IS) + IE re + IB rb, finite beta) for the dc
point, linearises them into a two-state model (the C1 and C2 nodes), and runs
the same successive-approximation search as cal_sar on the crossing time
t = t_ramp + Crep (Vthr + Vos)/(copy IC1) + t_cmp. The model bench
(benches/model.py, every corner) measures every parameter from block
simulations at the corner: a unit npn13G2 swept in VBE, the PTAT alone
started on a 10 us ramp, calramp fed with ithr, the dac at all 32 codes, the
bias block with its ports held, the ramp block, the comparator alone and the
core with its ports held at the whole circuit's settled levels. It then runs
its own trim search on the transistors: one settling run at code 16 with
calibration on, one 6 us run from those levels for each of the five steps, and
the response at the code found (cal.py's response()).

The first version missed by 4.8% at tt (model 9.50 MHz at code 17 against the
transistors' 9.97 MHz at code 18). Three causes, each found by comparing the
block figures with the transistor search's own waveforms:

1. The core floats on vl. The rail is inductive near fc (101 ohm at 10 MHz at
   tt, 234 ohm at slow_cold, 72 ohm at fast_hot, rising to about 830 ohm
   above 100 MHz), and every node that rides on vl has some capacitance to
   ground (1.04 pF at iin, most of it the bench's source, 0.25 pF at n1 and
   n2, 0.11 pF at i01 and i02, 1.02 pF at vl). With an ideal vl the model's
   cutoff at the calibrated code is 3.2% low at tt and 9.1% low at slow_cold.
   The model now solves vl and the current into each node's ground
   capacitance at every frequency. The rail impedance comes from the bias
   block with vl fed by the core's emitter currents and an ac current, and the
   ground capacitance from the core, the sinks and the dac copies with every
   floating node driven together, so that only what returns to ground draws
   current.
2. The kit's npn13G2 has an emission coefficient above one (1.023 at tt,
   1.012 at slow_cold, 1.037 at fast_hot from the unit's sweep; the model card
   gives nf = 1.018). A fit with n = 1 put the excess into a 66 ohm emitter
   resistance, which overstated the drop at the core's currents. The
   fit now takes IS, n and re together from a fifth to three times the unit's
   10 uA, and leaves under 0.4 uV of error.
3. The ramp's crossing time was 0.5 to 0.8% short. The wire estimates of the
   analog level on crep and icopy (40 fF) were missing from the ramp block,
   the ramp starts 9 to 14 ns after ramp_rst falls at the logic, and the copy
   mirror's own drain and switch load the ramp. The ramp block now takes the
   copy from the bias block and ramp_rst through its level shifter, and the
   model's crossing times are within 0.1 to 0.3% of the transistors' at every
   step of the search.

With these, and C1 and C2 taken without the share of their capacitance to
ground that the model now counts apart, the model bench of the CI run of
commit 593cf6f (schematic blocks, drawn core extracted, 2026-12-24) gave:

| Corner | Transistors: code, fc | Model: code, fc | Difference | 2 fc, transistors / model |
|---|---|---|---|---|
| tt | 18, 9.970 MHz | 18, 9.896 MHz | -0.74% | 11.48 / 11.46 dB |
| slow_cold | 28, 10.153 MHz | 28, 10.335 MHz | +1.79% | 11.14 / 10.78 dB |
| fast_hot | 9, 10.130 MHz | 9, 9.994 MHz | -1.35% | 11.50 / 11.72 dB |

The signs differ between the corners, and the model overdoes the rail's lift
at slow_cold and underdoes it at fast_hot, so some of the rail's behaviour is
still missing. The search itself is close: at every step of it the model's
crossing time is within 0.3% of the transistors', so the codes agree, but the
crossing at the last step sits only 0.2 to 0.3% from the sample at tt and
fast_hot, and a model that is off by that much changes the last bit, which
moves the cutoff by about 2%.

The model's output noise at code 16 and tt, integrated from 1 kHz to 10 MHz,
was 19.55 nA, against 19.82 nA from the noise bench's .noise at code 16 in the
same CI run (the old vl rail). With the stiff rail the model gives 19.48 nA
at code 16, and the noise bench, which now reads at the code its search finds,
19.41 nA at code 20 (sign-off run of the release), so the two are no longer
at the same code. The largest terms in the model are the shot noise of Qo (7.9 nA) and Qin
(7.2 nA), Q01, Q2, Q02 and Q1 (4.3 to 5.3 nA), the dac's i01 and i03 copies
(4.9 and 4.6 nA) and the loop's five active junctions (4.1 to 4.2 nA each).
The sinks' own noise comes through their gate filter, and the dac's id copy
reaches them through that filter too. Adding the id copy's noise at the sink
ratio squared instead (first version) gave 25.4 nA. Below 100 kHz the model's
density is up to twice the bench's (doc/datasheet_noise.png), because it adds
the bias lines' noise as independent sources, while in the circuit their
common part cancels in the gain I01 I02/I03^2. That part of the band carries
little of the total.

The dynamic range is set by the class-A limit: the model's THD at 1 MHz stays
under 1% up to m = 95%, so the range is the m = 95% signal over the noise,
56.4 to 57.1 dB over the corners. The model's distortion comes from beta and
the junctions' resistance only and keeps vl ideal, so it is far more
optimistic than the transistors (see "Distortion: the model against the
transistors").

A planted fault (tests/faults/ramp_copy_two_fingers.patch) draws the ramp copy
with two fingers. The model reads the copy ratio from the bias block and
follows it, and the cal bench's fc_cal row catches it.

## Calibration logic and its flow

cal_sar has its own testbench (rtl/tb/cal_sar_tb.sv, 1319 checks over every
target code, bias_ok late, never, lost and pulsed, reset in a search, and the
comparator stuck) and a reset test in Icarus, both run by benches/logic.py; the
logic's behaviour in each case is written down in doc/cal_sar.md. The
testbench found one fault in the logic as it stood: once the search had
started, bias_ok was no longer watched, so a supply dip during the search left
it running on a collapsing bias and latched whatever code that gave (36 of the
checks failed on the old RTL, all in those cases). The sequencer now aborts
when bias_ok falls while cal_en is high, returns trim to 16, and starts a whole
new search once bias_ok has held for 20 cycles again. After done, bias_ok is
ignored and only rst_n starts a new search. No other cycle of the timeline
moved (the co-simulation smoke test still ends on code 21 with done at
25.83 us).

benches/flow.py takes cal_sar through the kit's OpenROAD flow (flow/config.mk,
read_slang front end, CORNERS = slow fast with the 1.08 V 125 C and 1.32 V
-40 C Liberty files), then times 6_final.odb with its SPEF once per corner,
each with that corner's Liberty alone and the 5% derate (flow/corner_sta.tcl),
because the flow's own reports give only the worse of the two. In the flow
bench's sim of 2026-12-24 setup slack was 4.70 ns (the 5 ns bound on the
asynchronous inputs to their first flop, slow corner; the clocked paths have
about 38.8 ns), hold slack 0.140 ns (fast corner), with zero routing DRC,
antenna, slew, capacitance and fanout violations and zero findings of the
flow's KLayout DRC on the block, besides 15 chip-level density and coverage
findings that the top level's fill has to meet. The die is 98.5 by 98.5 um
(9,709 um2, 3,803 um2 of core inside the stock power ring), and the flow takes
about 33 s of its own on 2 cores. Both corners use the flow's one nominal SPEF.
The settings that this kit needs are in flow/config.mk: the clock tree within
the Liberty fanout of 8 (CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100), tracks at
0.48 and 0.42 um, a layer adjustment of 0.3, fill cells without decaps, and a
hold margin of 0.1 ns.

## Distortion: the model against the transistors

`make thd-points` ran the thd_sweep deck (benches/outside_ci.toml, code 16,
tt, extracted core, settled levels as .ic) at four tone depths and two
frequencies. The first run, on 2026-12-24 with the old vl rail, and the run
with the stiff rail of this release (same day) gave:

| m | 1 MHz, old rail | 1 MHz | 5 MHz, old rail | 5 MHz |
|---|---|---|---|---|
| 0.1 | -66.8 dBc | -66.9 dBc | -53.1 dBc | -53.4 dBc |
| 0.3 | -56.9 dBc | -56.5 dBc | -40.6 dBc | -43.4 dBc |
| 0.6 | -49.2 dBc | -48.6 dBc | -25.0 dBc | -35.5 dBc |
| 0.9 | -33.8 dBc | -39.7 dBc | -15.2 dBc | -28.0 dBc |

At m = 30% and 1 MHz the sweep agrees with the thd bench of the sign-off run
(-56.53 dBc). The model gives -85 dBc there: its distortion comes from beta
and the junctions' series resistance only, and the transistors' is about
28 dB larger, from terms that the model does not carry (the input node's
capacitance, see "The stiff vl rail", and whatever else the circuit adds).
The model's THD curve is therefore not to be trusted in level, and its dynamic
range (56.6 to 57.2 dB) rests only on the class-A limit of m = 95%. From the
transistor points, 1% THD at 1 MHz falls near m = 0.89, which with the noise
bench's 19.41 nA gives a dynamic range near 56 dB. At 5 MHz the transistors
now pass 1% near m = 0.43, where the old rail passed it near 0.3.
