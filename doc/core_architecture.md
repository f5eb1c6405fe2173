# Core architecture

The release's filter core runs every translinear junction at 60 uA (k = 1) on
C1 = 32 and C2 = 16 units of the 31.1 um cap_cmim square. It is the netlist
circuit/biquad_core.spice, drawn by layout/biquad_core.py and extracted with
capacitance only by `make extract`, and every bench simulates that extraction.
Its cascodes, sinks, vl rail, cascode gate stack and ramp copy sit in the bias
block (circuit/biquad_bias.spice), which is a schematic.

The core keeps the low-pass biquad of the log-domain state-space synthesis
(Drakakis, Payne and Toumazou, Section V-A) and its ground-referenced u1 loop
(design notes, "The u1 subcircuit on a single supply"). Against the first
cut's 40 uA core, three things changed. Every core current except the input and
output devices was raised by 1.5 and the capacitors with it, which keeps w0,
Q = 0.707 and unity gain. F's emitter is sunk by Tf, a copy of D1, instead of a
MOS sink. And the gate lines of the dac copies and of the core's sinks are
low-pass filtered whenever calibration is idle. All three serve the noise row,
which the first cut missed by 1.5 dB.

## Why the core current had to rise

A core junction at current I adds output noise near D sqrt(2q/I) times its
transfer. With the capacitors fixed, w0 and Q fix u1, Id, IC1 and IC2, and the
product I01 I02 with them, so the core junctions cannot be made quieter one at
a time. In the first cut they alone gave 21.8 nA (design notes, "A core for the
noise row"), against 21.3 nA for the whole row. Only a larger core current on
larger capacitors lowers all of them at once, and it costs supply current in
every scaled branch, so the factor of 1.5 was set by the power row.

## Blocks and currents

Every junction of the signal chain at 60 uA is six Nx=1 units (10 uA a unit,
as in the first cut), and Qin and Qo at D = 20 uA stay at four units. Each
junction of the u1 loop is 96 units (0.63 uA a unit), twelve instances of an
eight-unit cell, so that the loop's mismatch moves the trim code by about 2.5%
of k (design notes, "The trim range over mismatch at slow_cold and
fast_hot"). The dac's master runs at
k Iref/2 = 10 uA with k = 0.70 + 0.60 code/31, and every copy is a multiple of
it.

| Branch | Current at k = 1 | Source or sink | Junctions |
|---|---|---|---|
| Qin, Qo | D = 20 uA each | input, output | 4 units each |
| Q01 | I01 = 60 uA | dac i01, six times the master | 6 units |
| Q02 | I02 = 60 uA | dac i02, six times the master | 6 units |
| D1 to D3 | I03 = 60 uA | dac i03, six times the master | 96 units each |
| Q1 | IC1 = u1 = 60 uA | vdd through Mc1 and the ramp copy's diode Mcp | 6 units |
| Q2 | IC2 = Id = 60 uA | vdd through Mta | 6 units |
| Ta | IC2 = Id = 60 uA | vdd through Mta | 96 units |
| F, Tf | If = I03 = 60 uA | vdd through Mf, sunk by Tf | 96 units each |
| Tx | u1 = 60 uA | from node n1 | 96 units |
| sink under n1 (Ms1) | I01 = 60 uA | 30u/4u, 1.56 kohm | |
| sinks under n2 (Ms2a, Ms2b) | Id + I02 = 120 uA | 30u/4u each, 1.56 kohm each | |
| sink master (Ms0) | 10 uA | dac id, equal to the master, 5u/4u, 9.36 kohm | |
| vl rail sense Qr | 40 uA | dac iu, four times the master | 4 units |
| vl rail shunt Qs | 80 uA | Qr and the core's emitter currents | 4 units |

Tf has its base on D1 (node s1) and its collector on xl. It copies D1's current
into F, so D1's noise cancels in the loop, and the stack current's noise enters
u1 twice instead of three times.

## Gate-line filters

Both gate lines carry an RC filter that a switch shorts during calibration, so
that every copy follows a code step as before. The switches are driven at vdd
level (cal_en_h and the PTAT's ok).

| Line | Block | Filter | Corner | Shorted |
|---|---|---|---|---|
| copies' gate line glf (i01, i02, i03, iu) | dac | 400 kohm rppd, 10 pF to vdd | 40 kHz | while ok and cal_en are both high (filt_b low) |
| sinks' gate line sg | bias | 104 kohm rppd, 5 pF to vss | 0.3 MHz | from power-up until ok, and while cal_en is high (hold) |

Until ok rises, glf also follows the master's gate line through 150 kohm, which
with the 10 pF puts the copies 1.5 us behind the master. The dac's id output sits
on the unfiltered line, so the sink master leads, and its noise is cut by the
sinks' filter instead. Once calibration ends, the noise of iref, the PTAT, the
dac's finger array, its master and the sink master sits below the band.
Common-mode bias noise also cancels at low frequency, because the gain is
I01 I02/I03^2 at dc.

## Noise and power

The noise row asks for 46 dB (21.3 nA). The noise bench gives 19.84 nA
(46.60 dB) at tt and code 15, the code that its own search finds (README,
"Results", extracted core). The model splits the noise at code 16 by device
(design notes, "The model"). Qo and Qin lead
with 7.9 and 7.2 nA, Q01, Q2, Q02 and Q1 follow with 4.3 to 5.3 nA each, then
the dac's i01 and i03 copies (4.9 and 4.6 nA) and the u1 loop's five active
junctions (4.1 to 4.2 nA each).

At k = 1 the core's six 60 uA branches (the three dac copies and IC1, IC2 and
If through their cascodes) take 360 uA from vdd, and the dac's id and iu take
50 uA more. The power bench gives 1.835 mW at code 15, the code that its own
search finds at tt (README, "Results", extracted core). Every dac copy scales
with k, so the power rises with the code: 1.44, 1.65, 1.86, 2.07 and 2.26 mW
at codes 0, 8, 16, 24 and 31 (`make power-codes`, tt), so the tt mismatch
samples' codes 14 to 18 span about 1.81 to 1.92 mW.

## Calibration

The ramp current is IC1/50, copied from Q1's collector by Mcp and Mcq while
cal_en is high. Crep grew with C1 (2 to 3 units), so the crossing time tracks
Crep/IC1 while the cutoff tracks sqrt(u1 Id)/sqrt(C1 C2), and the two still
share the unit capacitor and Q1's own current.

Rthr is 73 units of the rppd that makes Rptat (5 units), 14.6 Rptat. The drawn
core's coupling puts 4.69 pF on crep at tt, above the 4.35 pF of its three
units, and with the schematic tree's 84 units the ramp crossed 9 to 12% late at
every corner (design notes, "The 60 uA core, second round"). 77 units then put
the search at code 18 at tt. The stiff vl rail took 4% off the cutoff that a
given trim current gives (untrimmed at code 16, 9.59 MHz became 9.19 MHz at
tt, ac bench, extracted core), and the search, which sees only the ramp, does
not follow the rail. With 80 units the search ended at code 20 at tt, 31 at
slow_cold and 11 at fast_hot (design notes, "The stiff vl rail"). C1 and C2
then went from 36 and 18 units to 32 and 16, and Rthr to 72 units, which
scales the trim current and the ramp alike by 8/9 at the same cutoff. With
96 units in each u1 junction the drawn core's u1 nets carry 0.5 to 1.1 pF,
which puts its untrimmed cutoff 2.7% below its schematic, and Rthr went from
72 to 73 units. The search now ends at code 15 at tt, 25 at slow_cold and 6
at fast_hot (design notes, "Centring the trim range" and "The trim range over
mismatch at slow_cold and fast_hot").

The filters add one event to the sequence. When cal_en falls, both switches open
and inject charge onto the filter capacitors, and the lines return through the
filter resistors. 1.5 us after done the output still lay 0.9% above its settled
level at tt and slow_cold (design notes, "The 60 uA core in the release").

## Headroom

The core's nodes stack in VBE steps above vss. vl, n1, n2 and xl sit one VBE
up, iin, i01, i02 and xh two, and i03 three. Mc1, Mco and Mf take their gate
from vcg3 (three VBE), so Q1, Qo and F keep two VBE less one VGS. These
cascodes are 40u/0.5u, wide enough that their VGS stays near threshold. Mta's
gate vcg4 sits one VGS above vcg3 and runs into vdd at slow_cold, where no NMOS
cascode gate fits under 3.0 V, so Ta has the least room there. The largest VCE
and the rows that depend on it are in the README's "Results" and the design
notes' "Crossings".

## Start-up

The u1 loop can hold a second state. If IC2 is missing, Ta's emitter rises, F
follows, Tx turns fully on and pulls n1 to ground, and Q01 then pulls Q2's base
down, so IC2 stays at zero. The loop makes u1 = I03^2/IC2 and nothing limits
it. The no-start cases first seen on the 60 uA core were power-up transients
that had stopped in the simulator, and the extracted core starts at every corner
and every crossing (design notes, "The 60 uA core, second round" and
"Crossings").

What keeps the core out of that state at power-up is the order in which the
bias comes up. The sinks must lead the copies into n1 and n2. The sink master
id sits on the unfiltered gate line, the hold shorts the sinks' filter until ok,
and the copies follow the master through the 1.5 us slow path. That choice came
from four variants run on the cal bench (design notes, "The 60 uA core in the
release"). A junction from xh onto n1 was tried as a start-up aid and broke the
settling runs at fast_hot, so it was left out. No bench yet starts the loop from
IC2 at zero, and on the 1 ms supply ramp iout still overshoots before the
bias is up; on an earlier release i03 was found short of headroom there
(design notes, "Calibration on the 1 ms ramp"). Both are listed as open.

## More noise margin

None of these steps is built or run. They are where the margin would come from
if the noise row had to be held with more room.
- D1 to D3 and i03 at a higher current, with F and Tf left at 60 uA.
- The sinks' filter at 40 kHz, once start-up no longer rests on the sinks
  leading.
- i01 and i02 on their own gate line with more degeneration. They sit two VBE
  up and have the room, while i03, three VBE up, limits every copy on the shared
  line.

Each costs supply current, and the power at the code found at tt is already
within 0.04 mW of the 2.0 mW row.
