Design review
=============

The plan of Mamelo was reviewed before design work by reviewers who saw only the
requirements and the plan. They worked concrete cases through it by hand and
reported faults they could show. A second reading of the plan and the
specification added cases R11 to R13. The review of the first cut's runs gave
R14 to R23, and a review of the 60 uA core's text, by a reader who had only the
specification and that text, gave R24 to R33. R34 to R38 are the faults that
the model, the logic's own testbench and the flow found when they were built, and
R39 to R46 come from the review of the drawn 60 uA core (findings 21 to 25 and
27 to 29; finding 18 of the first cut is R21). The table gives each failing case, how
serious it is, what was changed, and the run that covers it. Where a fix is not
built yet and a row or limit is missed, the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With a 20 uA core, the shot noise of the HBTs alone is 20 to 23 nA in
       1 kHz to 10 MHz, against 21.3 nA for 46 dB.
     - high
     - The core runs at 40 uA with C1 = 24 and C2 = 12 units (w0, Q and gain
       unchanged). The input and output devices stay at D. C1 and C2 return
       to the core's ground rail vl, so the rail's own noise never reaches
       iout.
     - ``snr`` row (noise bench), device table in the design notes
   * - R2
     - The kit draws 10% sigma of saturation current per npn13G2 instance, so
       a 1:8 pair of single devices spreads dVBE/VT by 5.1% and a 4-junction
       loop spreads the cutoff by 10%.
     - high
     - The PTAT pair is 16 against 128 unit instances. Every translinear
       junction is four unit instances. The ramp current is copied from the
       core's own dc current, so the search absorbs the loop's area product.
     - ``fc_cal_mismatch`` row, 10 fixed seeds at tt
   * - R3
     - A PTAT core collector under a cascoded PMOS mirror sees about 2.1 V at
       fast_hot, and follows vdd during the ramp.
     - high
     - Every npn13G2 that is not diode-connected has an hv NMOS collector
       cascode. The VCE figures take every npn13G2 of the flattened netlist.
     - ``vce_startup`` and ``vce_signal`` rows
   * - R4
     - A reset released while vdd still ramps runs the MSB step on a rising
       bias, and a search without a comparator supply ends at 0 or 31 with
       done high.
     - high
     - ptat gives bias_ok, cal_sar waits for it plus 20 cycles, and cal_fail
       rises when the code ends at 0 or 31.
     - ``t_cal`` and ``fc_cal`` rows
   * - R5
     - Keeping a bit when the ramp has not crossed truncates, so quantization
       costs a full LSB (2.35% of fc at k = 0.82).
     - medium
     - The ramp is centred half an LSB below the filter's k, so the search
       rounds.
     - ``fc_cal`` row at every corner
   * - R6
     - The input node sits two VBE above vss, so a grounded 500 kohm source
       resistance takes 15% of D.
     - medium
     - The 500 kohm returns through 1 uF. Every bench checks the dc current
       into iin within 1% of 20 uA and fails otherwise.
     - every bench
   * - R7
     - Reading noise across the 1 kohm load adds the load's own 12.9 nA.
     - medium
     - The output current is read through a 0 V sense source and a CCVS.
     - ``snr`` row
   * - R8
     - Headroom was planned with VBE = 0.95 V at slow_cold, where the model
       gives 0.84 V, and 0.62 V at fast_hot where the sinks are tightest.
     - medium
     - Sinks under the capacitor nodes are single, lightly degenerated hv
       NMOS devices. Cascode gates come from a 3 VBE stack.
     - ``thd`` and ``vce_signal`` rows at codes 0, 16 and 31
   * - R9
     - During a 10 us ramp the displacement current starts the PTAT loop on
       its own, so a dead start-up leg is never seen.
     - medium
     - The start-up bench adds a zero state at full vdd and a 1 ms ramp, all
       held to the same settle figure.
     - ``ptat_startup`` row
   * - R10
     - CI time was counted for the main batch only.
     - medium
     - The whole chain is timed in the design notes. Faults aim at short
       benches.
     - CI log
   * - R11
     - Calibration fixes w0, but a loop mismatch of +10% in u1 also moves Q to
       0.742, and the -3 dB cutoff follows u1 one for one, so it lands at
       10.45 MHz with w0 exact.
     - high
     - The ramp is copied from 2 IC1/100 instead of (IC1 + Id)/100, because
       the -3 dB frequency follows u1 to first order. The cal bench measures
       the cutoff at -3 dB from the calibrated circuit's response to a
       multi-tone transient.
     - ``fc_cal_mismatch`` row
   * - R12
     - On a 1 ms supply ramp, Iptat passes 90% with vdd near 2.3 V and the
       search latches a code while the biquad's 3 VBE stack is still in
       dropout.
     - medium
     - bias_ok also needs a supply detector against a replica of the i03
       stack (three diodes under a PMOS copy), so that the search waits until
       the stack is out of dropout. The 1 ms ramp case of the cal bench runs
       outside CI, and the dropout bench holds vdd at 2.7 V in CI.
     - ``ptat_startup`` and ``search_waits_for_supply`` rows; make slow-ramp
   * - R13
     - Layout parasitics on Crep (150 fF is 5.2% of Crep but 0.4% of C1) move
       the calibrated cutoff by nearly 5%, and neither the extracted ac nor
       the thd bench shows it.
     - medium
     - The core is drawn, and every bench, the cal bench among them, runs its
       capacitance-only extraction at every corner, held to the fc_cal and
       lowpass rows. The extraction shows Crep 0.33 to 0.34 pF above its
       three units, which Rthr (77 units) absorbs.
     - ``fc_cal`` and ``lowpass`` rows
   * - R14
     - Finding 11: the core's junctions alone give 21.8 nA at tt, so the noise row (44.46 dB) cannot be met by changing the bias alone.
     - high
     - The 60 uA core on 36 and 18 capacitor units with filtered bias lines is the core of this release. It gives 19.82 nA, 46.61 dB at 1.91 mW (noise and power benches, tt, extracted core, sign-off run of 2026-12-24).
     - ``snr`` and ``power`` rows
   * - R15
     - Finding 12: bias_ok stays low for good in some mismatch samples (trip at 93.6% of Iptat, a 9 against 10 finger replica).
     - high
     - The supply detector against a replica of the i03 stack and the level check at a third of Iptat are in this release. bias_ok rose and done followed in every one of CI's ten samples and of the thirty-sample run (29 of 30 finished; sample 70005 stopped in the simulator, see the design notes).
     - ``fc_cal_mismatch`` row; make mismatch30
   * - R16
     - Finding 13: the calibrated cutoff spreads 2.6% sigma over thirteen samples.
     - high
     - The ramp copy is a 4u/8u device on a 200u/8u diode (0.36% sigma on the mirror alone). The ten samples now end at 9.70 to 10.34 MHz, 1.9% sigma, and the thirty-sample run gave 29 cutoffs from 9.66 to 10.39 MHz (1.61% sigma), one sample stopped by the simulator in the PTAT's saturated start-up device QS (listed). The breakdown by source is in the design notes: the PTAT pair 1.3%, the core junctions against the ramp copy 1.5%, the PTAT mirror 1.0%.
     - ``fc_cal_mismatch`` row; make mismatch30; design notes, "Mismatch spread and its sources"
   * - R17
     - Finding 14: Qr sees 2.07 to 2.47 V at power-up, and iout reaches nine times its dc level.
     - high
     - Qr has a 40u/0.6u collector cascode, and until the bias is valid the dac's copies follow its master through a 150 kohm path, so the core's sinks come on before the currents that they sink. The largest power-up VCE is 1.20, 1.36 and 1.06 V at tt, slow_cold and fast_hot, and iout peaks at 20.7, 21.2 and 20.3 uA against 19.8 to 19.9 uA after calibration, where the first cut reached 173 to 380 uA and the 60 uA tree before the slow path 785 to 835 uA (cal bench, extracted core, 10 us ramp). On the 1 ms ramp iout still reaches 302 uA at tt while i03 is short of headroom (startup_iout_slow_ramp, listed).
     - ``vce_startup`` row; the cal bench's power-up, design notes
   * - R18
     - Finding 15: at ff, 105 C and 3.0 V the settling transients stop with 'timestep too small' in a PTAT unit.
     - high
     - The settling runs use first-order gear, which ran the stopped decks to their end, and the PTAT's local nodes carry wire loads, which ran a stopped search transient to its end. Every bench passed at every corner, and the cal, ac, ptat_start and ptat_loop benches at every crossing.
     - every bench at fast_hot; make crossings (run, design notes)
   * - R19
     - Finding 16: the vl rail's regulation loop has no stability bench.
     - medium
     - The loop bench (Middlebrook double injection at the shunt gate) gives 46.6, 49.9 and 48.7 degrees at tt, slow_cold and fast_hot.
     - ``loop_margin`` row
   * - R20
     - Finding 17: CI takes 38.5 minutes and will grow; one cal run is 7.75 minutes.
     - medium
     - The search stops 1.5 us after done, the response comes from .ac below 80 C, and the bench clock has smooth edges. The whole CI run's time is recorded in the design notes ("Run times of this release").
     - the CI log's time, design notes
   * - R21
     - Finding 18: the stopband flattens near -30 dB above 60 MHz.
     - medium
     - The path was the vl rail's impedance above its loop's crossover. The rail now has 200 pF on vl as its loop's dominant pole, a fast sense node and an npn shunt (R40). The ac bench reads -44.4, -45.8 and -42.3 dB at 100 MHz at tt, slow_cold and fast_hot (code 16), and the calibrated response plot runs to 1 GHz.
     - ``rejection_100mhz`` row (ac bench, the project's own row)
   * - R22
     - Finding 19: the PTAT's Q2 units sit at 0.33 V VCE at ff, 105 C, 3.0 V.
     - medium
     - Q2's cascode gate is raised by a 156 kohm rppd drop. Q2 sits at 0.55 V or more at every corner and crossing (0.553 V at ff, 105 C, 3.0 V).
     - settling runs of the ac bench, sign-off run and make crossings
   * - R23
     - Finding 20: on a 100 us supply ramp the search starts near vdd = 2.3 V and latches code 28, 21.5% high.
     - high
     - The supply detector is in this release (trip 2.94 V rising at slow_cold). On the 1 ms ramp the search found the same codes as on the 10 us ramp (18, 28 and 9) and the cutoff ended at 9.97, 10.15 and 10.13 MHz, with the largest VCE 1.09, 1.19 and 0.89 V, but iout reached 302 uA at tt while i03 was short of headroom (listed). In CI the dropout bench holds vdd at 2.7 V, where the biquad's dc gain at slow_cold is 1.78 instead of 0.98, and the search never starts at any corner.
     - ``search_waits_for_supply`` row (dropout bench); make slow-ramp (run, design notes)
   * - R24
     - Architecture review of the 60 uA core: the u1 loop's second stable state is not removed, and the core fails to start at slow_cold and fast_hot with code 31.
     - high
     - The latch was a power-up transient that had stopped in the simulator. The extracted core starts at every corner on the 10 us ramp (cal bench) and at every crossing (make crossings). No bench yet disturbs the u1 loop on purpose.
     - cal bench at every corner; u1_startup_check listed as pending
   * - R25
     - Architecture review: a filter switch gated at logic level cannot short the sinks' filter.
     - high
     - No fault: the switch is gated by cal_en at vdd level (cal_en_h). The text now names the level.
     - noise and cal rows
   * - R26
     - Architecture review: no NMOS follower gives Ta 0.4 V at slow_cold, and a gate 0.3 V under vdd makes it worse.
     - high
     - The gate below vdd is not built. Ta keeps about 0.23 V, where the kit model gives IC within 0.4%. A lower stack under Ta is the open fix.
     - thd and lowpass rows at slow_cold
   * - R27
     - Architecture review: a fourth VBE on the gate stack does not fit under 3.0 V at -40 C.
     - medium
     - Not built. F, Q1 and Qo get wide (40u/0.5u) cascodes instead, for a lower VGS.
     - ``thd`` and ``vce_signal`` rows at every corner
   * - R28
     - Architecture review: F is near saturation at ff, 105 C and 3.0 V.
     - medium
     - As R27. At ff, 105 C and 3.0 V the cal bench met fc_cal (10.14 MHz) and the lowpass row (11.49 dB).
     - make crossings (run, design notes)
   * - R29
     - Architecture review: power at the calibrated code (18) is 1.985 mW, not 1.934 mW at code 16.
     - medium
     - The dac's master runs at a sixth of the core current (10 uA against 60 uA). The power is 1.91 mW at code 16 (power bench) and 1.96 mW (power deck by hand, settled at code 18) at code 18, the code that the search finds at tt.
     - ``power`` row
   * - R30
     - Architecture review: the noise figure might be a hand sum rather than the bench's .noise total.
     - medium
     - No fault: 19.72 nA is the noise bench's onoise_total; the component sums only split it by device.
     - ``snr`` row
   * - R31
     - Architecture review: Q1 and F sit under 0.4 V at tt.
     - low
     - Wide cascodes (R27) raise their collectors. The thd and lowpass rows are met at every corner.
     - ``thd`` row
   * - R32
     - Architecture review: the first-cut sums behind the scaling do not add up as stated (226.7 against 257 nA2).
     - low
     - The conclusion holds (476 nA2 against 361 nA2 allowed); the text is corrected in the design notes' own account.
     - none needed
   * - R33
     - Architecture review: no CPU time, loop bench for the u1 loop, or power-up state of the switches was given.
     - low
     - CPU time of the cal bench and of the whole run are recorded in the design notes. The switches' power-up state is set by the filter hold (design notes). No loop bench of the u1 loop is built.
     - the CI log's time; u1_startup_check listed as pending
   * - R34
     - The search ignored bias_ok once it had started, so a supply dip during
       the search latched the code of a collapsing bias (36 checks of the
       logic testbench failed on the old RTL).
     - medium
     - cal_sar aborts when bias_ok falls while cal_en is high and starts a
       whole new search once bias_ok has held 20 cycles. After done the code
       is held and only rst_n restarts (doc/cal_sar.md).
     - ``logic_bench`` row and its planted fault
   * - R35
     - The model with an ideal vl put the calibrated cutoff 4.8% under the
       transistors' at tt (9.50 against 9.97 MHz).
     - high
     - The model takes the rail's impedance and every floating node's
       capacitance to ground from block simulations and solves vl at every
       frequency. The difference is now -0.7%, +1.8% and -1.3% at tt,
       slow_cold and fast_hot (CI run of 593cf6f).
     - ``model_agreement`` row
   * - R36
     - A fit of the npn13G2 unit with an emission coefficient of one read a
       66 ohm emitter resistance at tt.
     - medium
     - IS, n and re are fitted together around the unit's current (n = 1.012
       to 1.037 over the corners, re 32 to 48 ohm).
     - ``model_agreement`` row, pytest of the fit
   * - R37
     - The model's crossing time was 0.5 to 0.8% short, enough to flip the
       search's last bit at fast_hot.
     - medium
     - The ramp block takes the ramp current from the bias block's copy,
       ramp_rst through its level shifter, and the analog level's wire loads.
       The model's crossing times are within 0.3% of the transistors' at every
       step.
     - ``model_agreement`` row, the step lines the model bench prints
   * - R38
     - The model's distortion at 1 MHz and m = 30% is about 28 dB better than
       the transistors' (-85 against -57 dBc at tt), so its dynamic range rests
       on the class-A limit and not on a distortion it can see.
     - medium
     - None yet. The transistor points (make thd-points) stand beside the
       model's curve in the datasheet, and the dynamic range from the
       transistors' own 1% point is given there.
     - ``dr_model`` (stretch), make thd-points, recorded
   * - R39
     - Finding 22: Q sits about 8% low. 2 fc lay 11.48, 11.14 and 11.50 dB below the passband after calibration at tt, slow_cold and fast_hot, and a tt mismatch sample reached 10.76 dB.
     - high
     - The rail of R40 takes it. After calibration 2 fc lies 12.20, 12.15 and 12.33 dB down (cal bench, extracted core), within 0.2 dB of the 12.3 dB of a Butterworth response, so Q needed no further centring.
     - ``lowpass`` row at every corner, ``fc_cal_mismatch`` samples
   * - R40
     - Finding 23: the vl rail sets the stopband floor and most of the distortion at 5 MHz (-31.9 dBc at tt, -31.1 at slow_cold, -34.3 at fast_hot).
     - medium
     - 200 pF on vl is the loop's dominant pole, the sense node has 13 kohm and 3.1 pF of lead compensation, and four npn13G2 units behind an nmos follower replace the nmos shunt. vl stays under 34 ohm to 1 GHz, the loop margin is 54.9, 53.0 and 55.7 degrees, and THD at 5 MHz and m = 50% is -38.0 and -41.3 dBc at tt and slow_cold. At fast_hot it is -35.3 dBc, and -36.6 dBc with vl held by a source: the bench source's 1 pF on the input node sets it there (design notes, "The stiff vl rail").
     - ``loop_margin`` row; ``thd_5mhz`` row (thd5 bench), its fast_hot figure listed as pending
   * - R41
     - Finding 24: power and noise are read at code 16, not at the code found.
     - medium
     - Both benches run the static trim search first, at their own corner, and read at the code found, unless an ``at`` row gives the code. At tt that is code 20: 1.969 mW and 46.79 dB. The cascode gate stack's pb leg runs at 5 uA instead of 20 uA, which paid for the two codes that the rail added. make power-codes gives the power at codes 0 to 31 (README).
     - ``power`` and ``snr`` rows; make power-codes (recorded)
   * - R42
     - Finding 27: ``make run`` fails in a fresh clone, and writes a committed plot.
     - high
     - ``make run`` builds the co-simulation library and the core's extraction, runs the system and cal benches side by side, writes build/response.png and prints the code and the cutoff. From a fresh clone with an empty HOME it took 3.1 minutes and printed code 20 and 9.89 MHz (README).
     - the README's fresh-clone run
   * - R43
     - Finding 28: documents lag the release (the core architecture's opening, Rthr in the PTAT netlist, the block checks' dac figures, history in the dac and bias netlists).
     - low
     - The core architecture describes the release's core, the PTAT netlist gives Rthr as 80 units as calramp holds it, the block checks quote the release's dac (a scratch run of the dac check deck at three corners), and the netlists' history moved into the design notes.
     - reading
   * - R44
     - Finding 21: mismatch samples at slow_cold ran out of trim range (code 31, cal_fail, 9.49 MHz).
     - high
     - 96 units in each u1 junction, Rthr 73 units: ten samples a corner, codes 24 to 27 and 5 to 7, all met.
     - ``fc_cal_mismatch_corners`` row; make mismatch-corners
   * - R45
     - Finding 25: the PTAT's start-up device QS stopped the simulator in mismatch samples.
     - high
     - QS is gone; a cascoded PMOS copy of the Q1 branch starts the PTAT with no device saturated (design notes, "The start-up device QS").
     - ``fc_cal_mismatch`` samples; ``ptat_startup``
   * - R46
     - Finding 29: the untrimmed gain spreads over HBT mismatch.
     - high
     - Not built: the signal chain keeps 4 and 6 units. Ten tt samples give -1.98 to +1.75 dB (1.16 dB sigma), stated in README and datasheet; the row holds at the corners.
     - ``gain`` row; README and datasheet
   * - R47
     - The datasheet's overshoot on the 1 ms ramp (302 uA, about 15 times) was read on an earlier release.
     - low
     - Withdrawn from datasheet and pending; no figure of this release is recorded.
     - reading
