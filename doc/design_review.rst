Design review
=============

The plan was reviewed before design work, by hand calculation and without
circuit simulation, and fixed; a second reading of the plan later added the
cases R2-1 to R2-3, a third R3-1 to R3-8, and a reading of the landed
converter R4-1 to R4-8. This table keeps each finding: the failing case, its
severity, the fix or the reason for none, the test or run that covers it, and
the result of that run. The DAC core is drawn, and the benches of
signoff/cacfilteradc.toml that hold the main DAC simulate its extraction; each
figure names the run that made it and says whether it is from the schematic or
the extracted core. A run that failed or was not made
stays in the table as such, with its cause.

``make review-NAME`` runs the named design-review run; ``signoff sim`` runs a
bench of signoff/cacfilteradc.toml at the named corners; "CI run" is ``.ci/run``
on a clean clone (``signoff run`` on signoff/cacfilteradc.toml and
signoff/dac.toml) of the date given; rows without a date cite the run of
2026-12-20 on the earlier, all-schematic netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 6 26 22 20 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - result
   * - DR-1
     - high
     - Both integrators invert; a DAC2 wired like the main DAC gives positive
       feedback and both integrators rail.
     - Polarity table at the top level; DAC2's outputs crossed
       (spice/cacfilteradc.spice).
     - ``make review-step``: +20 and -20 uA DC at tt_1v20_25c, mean code over
       2 to 4 us, signs of v1 and v2.
     - ``make review-step`` (2026-12-21, extracted DAC core, final comparator,
       vcm before its buffer): +20 uA gives mean code +0.7419, v1
       -0.125 V, v2 +0.092 V; -20 uA gives -0.7258, v1 +0.125 V, v2 -0.091 V.
       Met: within 0.05 of +-0.75, v1 opposite to i_d, v2 of its sign. Both
       runs ran through, 21 min of CPU each.
   * - DR-2
     - high
     - I_P - I_N of the DAC leaves x only through Rcm and moves the x and OTA1
       input common mode with the rectified signal.
     - One bias chain for sources and sinks, Rcm 20 kOhm per side.
     - dac_match prints I_P - I_N per cell; ``make review-codes`` forces codes
       +3, 0 and -3 at all four corners and prints the common-mode shifts.
     - Codes run (``make review-codes``, 2026-12-20): x common mode within
       0.58 mV and OTA1 input common mode within 0.81 mV of their value at
       rest, at every corner and code (worst at ff_1v32_m40c, code -3 and +3);
       met. dac_match, ten seeds at tt_1v20_25c (CI run): I_P - I_N up to
       0.30 % (0.3025 % in one cell of one seed), at the plan's 0.3 %; with
       the four-unit replicas, 0.274 % on the extracted core (CI run of
       2026-12-21), see R3-5.
   * - DR-3
     - high
     - DAC matching counted only the resistors; small sources miss 0.15 %.
     - About 1000 um2 of rppd and long-L sources per cell, separate unit
       instances, buffered replica for the gate lines.
     - dac_match, ten seeds on the schematic; startup reads the DAC gate lines.
     - CI run of 2026-12-21 (extracted core): worst cell 0.0729 % against
       0.15 %, met; start-up within 3.52 us of the supply ramp at every corner
       (worst ss_1v08_125c), with the DAC gate lines settled before.
   * - DR-4
     - high
     - A whole-loop transient takes tens of minutes of one core; a fault on a
       tone row would rerun it at four corners.
     - Tone budget 30 min with minutes = 60; 2 us of settling from the
       operating point; the planted fault aims at ota_loop.
     - CPU time of the tone bench at each corner, single thread.
     - See R3-6: about an hour of one core at each corner in the CI run of
       2026-12-21, over the 30 min budget (missed).
   * - DR-5
     - high
     - OTA2 has a lower feedback factor than OTA1 and loses gm at 125 C.
     - Targets at ss_1v08_125c in each OTA's own loop; C3 for beta2 >= 0.75.
     - ota_loop at all four corners with the real C3 network, DAC2 and the six
       comparator inputs on v2.
     - CI run of 2026-12-21 (commit 3c173be): every OTA row met at all four
       corners, with the operating point by a 10 us pseudo-transient (design
       notes, OTA). Against the plan's budget at
       ss_1v08_125c (75 MHz, 60 deg, 60 dB): OTA1 75.8 MHz, 71.2 deg, 66.4 dB;
       OTA2 66.4 MHz (short of the 75 MHz budget, above the 60 MHz row, for
       the reason in the design notes, OTA), 72.0 deg, 66.0 dB. Lowest PM 60.5
       deg (OTA1, ff_1v32_m40c).
   * - DR-6
     - medium
     - The loop gain of an integrator without DC feedback is band-pass; its
       first crossing gives a meaningless UGF and PM.
     - UGF and PM at the last falling crossing; DC gain as the OTA's own
       vout/vin at 1 Hz.
     - tests/test_loopgain.py: a synthetic band-pass loop gain with crossings at
       4 kHz and 80 MHz, and one with no falling crossing.
     - pytest in the CI run: passed.
   * - DR-7
     - medium
     - v1 at +-0.3 V per side tops out 16 mV below the ceiling at 1.08 V.
     - v1 full scale 0.5 V differential, each stack's own L, 50 mV kept.
     - ota_swing (outputs at vcm +- 0.25 V per side) at ss_1v08_m40c; the tone
       bench prints the minimum OTA1 tail V_DS.
     - ``make review-ota_swing`` (2026-12-20): at ss_1v08_m40c OTA1 152.9 MHz,
       72.0 deg, 69.7 dB and OTA2 145.6 MHz, 77.7 deg, 69.4 dB, met; at
       ff_1v32_m40c the operating point at full swing was not found (run
       failed). The tone run at ss_1v08_m40c stops at 0.39 us and prints no
       tail V_DS; at tt_1v20_25c the minimum OTA1 tail V_DS is 0.378 V (CI
       run), at ss_1v08_125c 0.336 V (one run with reltol 5e-4, signoff sim).
   * - DR-8
     - medium
     - The sampled loop raises Q; rppd and MIM spread move f0; Q grows with Rs.
     - Coefficients from the sampled loop calculation with delay, Rs || Rcm and
       corner spread.
     - ``python3 python/loopcalc.py`` with tests; model blocker case; tone at
       1.4 MHz against the model; ``make review-tone_rs10k``.
     - ``python3 python/loopcalc.py``: f0 1.392 MHz, Q 0.667 at Rs 1 kOhm
       (tt), Q 0.33 to 4.4 over Rs 0.5 to 10 kOhm and the rppd and MIM spread;
       its tests pass in CI. The model's blocker case: not built. Transistor
       tones near f0: see R2-3. Tone at Rs = 10 kOhm
       (``make review-tone_rs10k``): not run in this stop.
   * - DR-9
     - medium
     - A 100 mV nominal flash step is 89 mV at ff_1v32_m40c.
     - Nominal step 120 mV.
     - flash bench prints the smallest tap spacing; ``make
       review-flash_corners``.
     - ``make review-flash_corners`` (2026-12-20, earlier comparator), ten
       seeds at ff_1v32_m40c: the four seeds that ran give a smallest tap
       spacing of 116.5 to 119.3 mV, met; six seeds stopped with "timestep too
       small". With the final comparator, ten seeds at ss_1v08_m40c give 126.5
       to 129.0 mV (``signoff sim``, 2026-12-20), met, and every seed ran
       through; ff_1v32_m40c was not rerun.
   * - DR-10
     - medium
     - Kickback at evaluation dips the outer ladder taps by about 140 mV.
     - About 2 pF of cap_cmim on each tap; comparator sigma <= 5 mV.
     - flash bench with the real ladder and the clock running;
       ``make review-flash_stiff`` with stiff tap sources for comparison.
     - No mismatch, tt_1v20_25c (2026-12-20): with the real ladder and the
       clock running (``make review-flash_tt``) every threshold is within
       1.45 mV of its own tap; with stiff tap sources (``make
       review-flash_stiff``) within 2 mV of the nominal taps. Met: the tap
       decoupling holds the kickback (earlier comparator). Ten seeds in the CI
       run of 2026-12-21, comparator with one tail: 9.30 to 20.98 mV, seed 3
       over 20 mV. With one tail switch per input pair (``signoff sim``,
       2026-12-21): 6.39 to 16.64 mV, met; every seed ran through.
   * - DR-11
     - medium
     - At the outer thresholds at ss_1v08_m40c the low reference device is in
       weak inversion and the offset roughly doubles.
     - Longer L on the input devices; outer comparators sized for it.
     - ``make review-flash_cm``: flash at ss_1v08_m40c with the ramp common
       mode moved -10 and +10 mV.
     - Before the fix (``make review-flash_cm``, 2026-12-20, no mismatch):
       15.4 mV at -10 mV and 24.6 mV at +10 mV, failed. After it: see R3-4
       (2.57 and 19.43 mV, met).
   * - R2-1
     - high
     - No bench measures the charge of a DAC pulse; an overlap that makes each
       isolated pulse 0.2 ns long bends the transfer curve by tens of nA, which
       neither the static cells, the 1 dB tone row nor a model without it sees.
     - The model is to take a charge error per up and dn transition, single and
       consecutive, measured on the extracted DAC with its drivers at each
       corner.
     - not built yet: the model and the pulse-charge bench, both on the
       pending list.
     - not run
   * - R2-2
     - high
     - SNDR is judged without circuit noise, and the noise bench covers only zero
       code, where every cell is parked; at -3 dBFS the steered cells and the
       bias chain add noise at the input.
     - The noise bench runs .noise on the DAC and bias at codes 0, 1 and 3; the
       model is to add the code-dependent input-referred noise before SNDR.
     - noise bench (prints dac_noise_code0/1/3_na and in_noise_code1/3_na); the
       model part not built yet, on the pending list.
     - CI run, estimate from .noise: zero code 3.03 to 4.79 nA (row met);
       with all three cells steered (code 3) 13.3 to 14.7 nA, most of it the
       DAC's own 12.9 to 13.9 nA. The case holds: the steered cells dominate,
       and the model must carry it. CI run of 2026-12-21: zero code 3.02 to
       4.79 nA, code 3 11.46 to 13.48 nA.
   * - R2-3
     - high
     - No transistor run checks f0 or its independence from the source
       resistance; a C1 built at half its value passes every 100 kHz row.
     - Transistor tones near 1.4 and 3 MHz at Rs of 0.5, 1 and 2 kOhm, f0
       compared with 1.4 MHz and with the model.
     - bench f0 and ``make review-f0`` (tones at 1.4 and 3 MHz, Rs 0.5, 1 and
       2 kOhm).
     - ``make review-f0`` at tt_1v20_25c (2026-12-20, extracted DAC core),
       all six runs ran through. Response of the reconstructed codes at 1.4
       and 3 MHz: Rs 500 Ohm -10.10 and -16.43 dB, 1 kOhm -3.86 and -10.16 dB,
       2 kOhm +1.46 and -10.90 dB. Against the loop calculation, with the
       passband gain error taken out, the 1.4 MHz points agree within 0.3 dB,
       which places f0 within about 3 % of the calculated 1.39 MHz (met, no
       change to C1 and C2; design notes, Loop coefficients). At 3 MHz the
       transistors attenuate up to 3.3 dB less than the calculation (10.2
       against 13.5 dB at 1 kOhm), which points to about 10 ns of excess loop
       delay not yet placed. The comparison with the model is not built (on
       the pending list).
   * - R3-1
     - high
     - The whole-loop transient stopped with "timestep too small" at a rising
       comparator clock edge at ss_1v08_125c, ss_1v08_m40c and ff_1v32_m40c,
       and flash sample 4 the same way; steps down to 5e-21 s did not
       converge.
     - Cause found on a flash-and-encoder deck: a diverging Newton iteration
       leaves NaN in the solution that the kit's OSDI devices restart from, at
       edges taken in one long step. Gear with KLU and a 0.5 ns maximum step
       in every whole-loop deck; the operating point by pseudo-transient
       (design notes, Benches).
     - Tone at four corners, step, six f0 runs and ten flash samples on CI's
       netlist.
     - CI run (2026-12-21, extracted DAC core): the tone ran through at
       ss_1v08_125c, ss_1v08_m40c and ff_1v32_m40c; at tt_1v20_25c it stops at
       0.611 us (trouble node ibias), the same instant in two CI runs. On the
       netlist before the vcm buffer the same settings ran 53 min of CPU at all
       four corners without a stop. ``make review-step``: both runs ran through
       (21 min of CPU each). ``make review-f0``: all six ran through (41.7 min
       of CPU each, four side by side). Ten flash seeds at tt_1v20_25c (CI run)
       and ten at ss_1v08_m40c (``signoff sim``) ran through. Cause found and
       met in the deck settings (design notes, Benches), which is a bound and
       not a cure. In the CI run of commit 3c173be (split-tail comparator,
       no vcm guess) the tone ran through at tt_1v20_25c and ss_1v08_125c and
       stopped at 11.43 us at ss_1v08_m40c and at 9.45 us at ff_1v32_m40c
       (pending), and the startup deck stopped at 0.406 us at ff_1v32_m40c,
       which a 2 ns maximum step mended. Copies of the stopped tone decks
       (2026-12-21): the unchanged deck stops at the same instant, a 0.25 ns
       maximum step ran through at ff_1v32_m40c (-0.243 dB) and stopped at
       8.83 us at ss_1v08_m40c, and tighter relative, transient and charge
       tolerances ran 48 to 130 min of CPU without a stop and were ended
       unfinished (design notes, Benches). On commit c9d5760, schematic
       except the extracted DAC core (2026-12-21): ``make review-step`` ran
       both signs through (mean code +-0.742); of ``make review-f0`` the
       three 3 MHz runs and the 2 kOhm 1.4 MHz run ran through, and the
       1.4 MHz runs stopped at 1.99 us with 0.5 kOhm and at 6.24 us with
       1 kOhm (node inn). Missed, pending. CI run of commit 638c0ce: the tone
       ran through at all four corners, with the encoder co-simulated from its
       RTL at the extreme corners (R4-2); the f0 runs were not rerun.
   * - R3-2
     - medium
     - The bias outputs read 2.4 % high (drain-induced shift in the NMOS input
       mirror), -0.37 dB of gain at tt_1v20_25c; -0.78 dB at ff_1v32_m40c.
     - Self-cascoded NMOS input mirror in the bias block (design notes, Bias).
     - Tone at four corners on the extracted DAC core.
     - CI run (2026-12-21, extracted DAC core): -0.110 dB at
       ss_1v08_125c, +0.080 dB at ss_1v08_m40c and -0.265 dB at ff_1v32_m40c,
       within the 0.3 dB aim; no figure at tt_1v20_25c (see R3-1). CI run of
       commit 3c173be: -0.145 dB at tt_1v20_25c and -0.109 dB at ss_1v08_125c;
       no figure at ss_1v08_m40c and ff_1v32_m40c (see R3-1). With the
       new mirror alone (schematic, earlier comparator, 2026-12-20): -0.138,
       -0.047, +0.063 and -0.243 dB at the four corners.
   * - R3-3
     - medium
     - Start-up settled in 4.86 us at ss_1v08_125c against the 5 us row.
     - Longer hold of the DAC gate-line loops at start-up, hold capacitor
       1.8 pF (design notes, DAC and drivers); OTA start-up (design notes,
       OTA).
     - startup at four corners, and at the crossed corners.
     - Startup (schematic, 2026-12-20, ``signoff sim``) with the buffered vcm:
       2.72, 3.52, 3.45 and 2.26 us at tt_1v20_25c, ss_1v08_125c, ss_1v08_m40c
       and ff_1v32_m40c, met with the 4 us aim (before: 3.26, 4.32, 4.18 and
       3.15 us). With the split-tail comparator and a 2 ns maximum step
       (2026-12-21): 2.72, 3.52, 3.45 and 2.27 us. At the crossed corners 2.51 to 3.12 us, and 4.59 us at
       ff_1v08_125c, set by the DAC sink gate line. The cause was vcm, the DAC's
       park node: the parked cells' source-sink difference (up to 75 uA during
       the ramp) pulled the divider 10 to 30 mV low (design notes, Bias).
   * - R3-4
     - medium
     - At ss_1v08_m40c the outer flash thresholds moved about 2 mV per mV of
       v2 common mode; one of ten seeds gave 20.3 mV.
     - Comparator input devices 2/4 um in place of 4/1 um; one tail switch
       per input pair, 2/5 um clocked dummies and 33 kOhm gate filters
       (design notes, Flash).
     - ``make review-flash_cm``; ten flash seeds at each corner.
     - ``make review-flash_cm`` (schematic, 2026-12-20): worst error 2.57 mV
       at -10 mV and 19.43 mV at +10 mV common mode, met (before: 15.4 and
       24.6 mV). Ten seeds at ss_1v08_m40c (``signoff sim``, netlist before the
       vcm buffer): 10.68 to 19.22 mV, met. At tt_1v20_25c the CI run's seed 3
       gives 20.98 mV, missed (the 4/1 um devices gave 3.15 to 13.57 mV there);
       the outer thresholds sit about 10 mV inside their taps on average at
       ss_1v08_m40c, a systematic part that the seeds add to. With one tail
       switch per pair and 2/5 um dummies (schematic, 2026-12-21): ``make
       review-flash_cm`` 3.38 mV at -10 mV and 19.38 mV at +10 mV, met; ten
       seeds at tt_1v20_25c 6.39 to 16.64 mV, met. Ten seeds at ss_1v08_m40c
       give 12.32 to 25.04 mV and at ss_1v08_125c 11.69 to 20.57 mV, two
       seeds over 20 mV at each, missed; at ff_1v32_m40c 5.94 to 17.76 mV,
       met. Pending.
   * - R3-5
     - medium
     - A drawn DAC holding only the cells would leave the reference and
       replica units outside the common centroid, and a gradient would become
       a gain error that dac_match never sees.
     - dac_core holds the cells, switches, reference and replica units in one
       common-centroid array with dummies (layout/dac_core.py); dac_bias stays
       schematic. Sink-loop replicas of four cell units each.
     - ``signoff run signoff/dac.toml`` (DRC, LVS, extraction, dac_match on
       the extracted core, the planted layout fault); tone, dac_match and
       noise of signoff/cacfilteradc.toml on the extracted core.
     - ``signoff run signoff/dac.toml`` in the CI run: zero DRC errors, LVS
       match, capacitance extraction, dac_match on the extracted core alone
       within its limits, and the planted layout fault caught (SIGNOFF PASS in the CI run of 2026-12-21);
       the core is 41,814 um2. Worst I_P - I_N of ten seeds on the extracted
       core (``signoff sim``, 2026-12-20): 0.274, 0.216, 0.257 and 0.274 % at
       the four corners, met with the four-unit replicas (0.345 to 0.413 %
       with one half unit). In the CI run, tone and dac_match of
       signoff/cacfilteradc.toml simulate the extracted core: worst cell
       against the mean 0.0729 % at tt_1v20_25c.
   * - R3-6
     - medium
     - The tone took 25 to 37 min of one core; the extracted core, the model
       and more faults would take CI past 45 min.
     - KLU in the transient decks; tone at most 30 min of one core, CI at most
       45 min.
     - CPU of every tone run and of ``.ci/run``.
     - Tone (CI run, 8 cores, extracted DAC core): 61 min at ss_1v08_125c, 61 min at ss_1v08_m40c and 72 min at ff_1v32_m40c of one core (each run single-threaded, its CPU time within a minute of its wall time); the run
       at tt_1v20_25c stops after 4 min. The CI run took 101 min. CI run of
       commit 3c173be: 65 min at tt_1v20_25c and 59 min at ss_1v08_125c of
       wall time, one run a core; the whole run took 96 min. CI run of
       commit d0af4d6 (three more runs sharing the cores for its first
       40 min): 65 min of CPU at tt_1v20_25c and 60 min at ss_1v08_125c, and
       59 and 50 min up to the stops at ss_1v08_m40c and ff_1v32_m40c; the
       whole run took 111 min, of which the planted OTA fault's four runs,
       which end without a figure, took 30 min. On the
       first 1.5 us of the tone the kept settings took 556 s of CPU, a 1 ns
       maximum step 517 s and a transient tolerance of 20 458 s (design notes,
       Benches). Missed: the tone takes about twice its budget and CI runs
       over 45 min (pending list, tone_cpu). With the encoder co-simulated at
       the extreme corners and an 11 us record (CI run of commit 638c0ce):
       51 min at tt_1v20_25c with the gate netlist and 28 to 34 min with the
       RTL; CI took 55.7 min (R4-1).
   * - R3-7
     - low
     - With cells steered the noise bench gives 14.0 nA at code 3, leaving no
       room for the 70 dB stretch row.
     - Bias mirror pair at 8/8 um for lower flicker noise (design notes,
       Bias).
     - noise bench at code 3.
     - Noise bench (schematic, 2026-12-20): code 3 went from 13.75 to 12.28 nA
       at tt_1v20_25c and from 14.39 to 13.42 nA at ss_1v08_125c; zero code
       unchanged (3.73, 4.79, 3.28 and 3.03 nA). The model's SNDR with the
       code-dependent noise is not built yet.
   * - R3-8
     - medium
     - The SR latch drove the encoder from 0.3 um NMOS and a 0.6 um PMOS stack
       and took 0.45 ns from 0.4 to 0.95 V at ss_1v08_m40c.
     - Inverters between the latch and the encoder (design notes, Flash).
     - Comparator bench: regeneration plus output time at ss_1v08_m40c with a
       100 uV step.
     - ``signoff sim signoff/cacfilteradc.toml comparator`` (schematic,
       2026-12-20): 3.68 ns at ss_1v08_m40c, met (under 5 ns); 2.71 ns at
       tt_1v20_25c and 4.78 ns at ss_1v08_125c; the run at ff_1v32_m40c did
       not finish in its 30 min time-out (no figure).
   * - R4-1
     - high
     - ``.ci/run`` took 94 to 111 min on 8 cores against the 120 min past
       which a run does not land; the tone took about an hour of one core a
       corner, ten flash samples about 13 min each, and the planted OTA fault
       30 min without a figure.
     - Encoder co-simulated from its RTL at the extreme corners (R4-3); the
       tone's operating point from a 10 us pseudo-transient and its window
       from 1 us (R4-6); the flash bench's two-run search (design notes,
       Flash); the circuit fault re-aimed (R4-7); both configurations side by
       side in ``make test``; a budget for each phase (CI budget, below).
     - ``.ci/run`` on a clean clone at most 75 min, each bench's CPU recorded.
     - CI run of commit 638c0ce (2026-12-21, 8 cores, empty HOME): 55.7 min
       (3342 s) and 215.7 min of CPU, SIGNOFF OPEN for signoff/cacfilteradc.toml
       with 15 of 22 rows met and SIGNOFF PASS for signoff/dac.toml. Met. The
       tone at tt_1v20_25c, which keeps the gate netlist, sets CI's length and
       takes 51 min of one core against its 30 min budget (pending list,
       tone_cpu).
   * - R4-2
     - high
     - The gain row had no figure at ss_1v08_m40c and ff_1v32_m40c, where the
       tone stopped at 11.43 and 9.45 us.
     - The encoder co-simulated from its RTL at those corners removes the
       flip-flops' internal nodes from the analog matrix (design notes,
       Encoder co-simulation).
     - The tone at all four corners runs through.
     - CI run of commit 638c0ce (extracted DAC core): -0.1445 dB at
       tt_1v20_25c (gate netlist), -0.0603 dB at ss_1v08_125c, +0.0579 dB at
       ss_1v08_m40c and -0.2422 dB at ff_1v32_m40c (RTL); every run ran
       through. Met; the gain row has left the pending list.
   * - R4-3
     - high
     - In the co-simulation the encoder's timing becomes an ideal delay, and
       the bridges' 1 ns defaults would move the controls about 2 ns after the
       falling edge against about 0.5 ns through the gate netlist.
     - Bridges at 10 and 50 ps with one threshold at vddd/2; d_cosim's delay
       from a transistor run of the synthesized netlist at the corner, inside
       the tone bench; the gate netlist kept at tt_1v20_25c; ``make
       review-encoder_gates`` and ``make review-encoder_rtl`` run the other
       view.
     - The delay run at four corners; gain within 0.05 dB and power within
       20 uW (the encoder's own switching) between the two views at every
       corner.
     - Delay run: 313.8, 512.1, 540.7 and 187.7 ps at tt_1v20_25c,
       ss_1v08_125c, ss_1v08_m40c and ff_1v32_m40c, with a spread of 47 to
       115 ps between up, dn and park (``signoff sim ... encoder_delay``, and
       the same figures inside the CI run's tones). At tt_1v20_25c with the
       6 us window (2026-12-21) the RTL gave -0.1446 dB and 1.3419 mW against
       -0.1535 dB and 1.3551 mW from the gate netlist, within the tolerance.
       Gate netlist at the extreme corners and RTL at tt_1v20_25c on the
       current bench: see the CI budget section below.
   * - R4-4
     - medium
     - A kit buffer at each comparator output is 2.3 fF against the 9.9 to
       11.5 fF that the synthesized encoder puts on a therm_raw net.
     - The co-simulated encoder and the flash bench load each raw output with
       kit cells of the synthesized netlist's input capacitance
       (spice/encoder_load.spice).
     - The comparator bench's output time at ss_1v08_m40c with that load.
     - A pytest test holds each input load of the view within 3 % of the
       synthesized netlist's (clk 2.87, rst_n 77.2 and therm_raw 2.87 to
       11.4 fF). ``signoff sim signoff/cacfilteradc.toml comparator --corner
       ss_1v08_m40c`` (schematic, split-tail comparator, 2026-12-21), whose
       output carries the synthesized netlist's own first gates of
       therm_raw_3 (nand2_1, xnor2_1 and a flip-flop's D pin): 3.57 ns from
       the clock edge to a full-swing output at a 100 uV step and 2.11 ns at
       30 mV, met (under 5 ns).
   * - R4-5
     - medium
     - Icarus gives no edge on a rst_n that is low from the start, so the
       registers stay unknown and every DAC switch opens through the operating
       point and the first period.
     - rst_n starts high and is low from 2.1 to 20 ns in the RTL view; park
       leaves the RTL inverted and a kit inverter restores it; an unknown
       leaves the RTL as 0.
     - The tone counts samples before the first falling edge with a cell not
       parked (unparked_samples) and fails on any.
     - CI run of commit 638c0ce: unparked_samples 0 at all four corners.
   * - R4-6
     - medium
     - The tone started from a start-up snapshot with both OTA outputs at a
       rail, and its window opened 3 us after that start.
     - Operating point by a 10 us pseudo-transient of 5 ns steps, which leaves
       the bias, vcm and DAC gate lines settled; the tone prints the drift of
       the v1, v2 and x common modes and of both gate lines over one tone
       period and fails above 1 mV.
     - The settling figure of the tone at four corners.
     - With the 1 us pseudo-transient and the window at 2 us every corner
       failed the limit (x's common mode moved 66.4 mV at ss_1v08_125c); with
       the window at 6 us it passed (0.072 to 0.320 mV). CI run of commit
       638c0ce, 10 us pseudo-transient and window at 1 us: 0.129, 0.299, 0.118
       and 0.112 mV at tt_1v20_25c, ss_1v08_125c, ss_1v08_m40c and
       ff_1v32_m40c, met, with the gain of the 6 us window within 0.009 dB
       (design notes, Encoder co-simulation).
   * - R4-7
     - medium
     - The planted OTA fault (Miller capacitors at a tenth) made the OTA
       unstable, its operating point oscillated, and ota1_pm had no figure.
     - The fault is now the zero resistors of the Miller compensation entered
       10 um wide instead of 1 um (0.16 for 1.6 kOhm), which moves the zero
       into the right half plane and leaves the OTA stable (design notes, OTA).
     - The fault caught in CI, at most 5 min.
     - CI run of commit 638c0ce: caught by ota1_pm at every corner (23.94 to
       39.31 deg against 55 deg), 243 s of CI's wall time, four runs of 156 to
       238 s side by side. Met.
   * - R4-8
     - low
     - d_cosim maps port lists MSB first, and an input between the bridge's
       levels makes every control unknown; the tone would show neither.
     - One bridge threshold; at each falling edge the tone checks therm
       against the previous therm_raw bit by bit and each cell's control
       against its rule.
     - The bit check in every tone run; pytest tests with a planted bit swap
       and a reversed cell vector.
     - CI run of commit 638c0ce: 351 edges checked at each of the four
       corners, no mismatch; the tests pass. The step and f0 decks, which run
       the gate netlist outside CI, have no bit check.

CI budget
---------

CI runs ``make all``, pytest and ``signoff run`` on signoff/cacfilteradc.toml
and signoff/dac.toml side by side, on 8 cores. Each phase has a budget, so that
the whole run stays within 75 min and the real-number model's benches fit
under the 120 min past which a run does not land. The measured column is the CI
run of commit 638c0ce on a clean clone (2026-12-21).

.. list-table::
   :header-rows: 1

   * - phase
     - budget
     - measured
   * - installs and build (``make all``)
     - 2 min
     - 29 s
   * - pytest
     - 1 min
     - 4 s
   * - signoff/dac.toml (DRC, LVS, extraction, dac_match, layout fault), beside the next
     - 5 min
     - 40 s
   * - benches of signoff/cacfilteradc.toml
     - 55 min
     - 51.0 min, set by the tone at tt_1v20_25c
   * - planted circuit fault of signoff/cacfilteradc.toml
     - 5 min
     - 4.1 min
   * - whole ``.ci/run``
     - 75 min
     - 55.7 min

Every bench run is one ngspice thread. The tone prints its own CPU time; the
other figures are the wall time of each run in the same CI run, with never more
runs than cores, so they stand close to CPU time.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - time of one run (s)
     - budget (s)
   * - tone, gate netlist
     - tt_1v20_25c
     - 3031
     - 1800 (missed)
   * - tone, RTL, with its delay run
     - ss_1v08_125c, ss_1v08_m40c, ff_1v32_m40c
     - 1672, 1777, 2041
     - 1800 (missed at ff_1v32_m40c)
   * - ota_loop
     - four corners
     - 184 to 268
     - 60 (missed)
   * - startup
     - four corners
     - 165 to 196
     - 120 (missed)
   * - flash
     - ten samples
     - 159 to 197
     - 240
   * - dac_match
     - ten samples
     - 4 to 7
     - 60
   * - noise
     - four corners
     - 34 to 44
     - 120
   * - ota_loop with the planted fault
     - four corners
     - 156 to 238
     - 300 in all (met as wall time)

The ota_loop deck repeats its 10 us pseudo-transient for each of its ten small-
signal analyses, which is most of its time. The budgets of the plan's Benches
and CPU table that are missed stay on the pending list (tone_cpu) or, for the
static benches, in this table; none of them sets CI's length, which the tone at
tt_1v20_25c sets alone. About 30 min of seven idle cores remain beside that
tone, where the model's twelve points fit.

Crossed corners
---------------

Each block's shortest bench also ran once, outside CI, at the crossings that the
specification's ranges allow (review/crossed.toml, ``make review-crossed``):
sf and fs at 1.08 V and both temperature ends, ff at 1.08 V and 125 C, ss at
1.32 V and -40 C, and the passives at wcs against MOS ff and at bcs against MOS
ss. The locked corners stay as they are. Figures are from the schematic and
from ``signoff sim review/crossed.toml BENCH`` on 2026-12-20: start-up and
ota_loop on the final OTA and vcm, noise on the final netlist, and the DAC's
nominal I_P - I_N on the final DAC core before the vcm buffer (dac_match does
not hold vcm).

.. list-table::
   :header-rows: 1

   * - corner
     - start-up (us)
     - OTA1 UGF / PM (MHz / deg)
     - OTA2 UGF / PM (MHz / deg)
     - noise, zero code (nA)
     - I_P - I_N, nominal (%)
     - flash worst error, nominal (mV)
   * - sf_1v08_m40c
     - 3.09
     - 170.8 / 68.6
     - 146.3 / 72.4
     - 3.20
     - +0.022
     - 8.77
   * - sf_1v08_125c
     - 3.11
     - 80.2 / 65.3
     - 72.6 / 65.9
     - 4.68
     - -0.054
     - stops (2)
   * - fs_1v08_m40c
     - 2.77
     - 179.7 / 67.2
     - 152.8 / 71.8
     - 3.16
     - +0.029
     - 10.88
   * - fs_1v08_125c
     - 3.07
     - 81.7 / 64.2
     - 73.7 / 65.2
     - 4.62
     - -0.206
     - 0.95
   * - ff_1v08_125c
     - 4.59
     - 86.3 / 57.4
     - 77.6 / 58.9
     - 4.51
     - -0.442
     - stops (2)
   * - ss_1v32_m40c
     - 3.04
     - 207.6 / 70.3 (1)
     - 169.4 / 77.3 (1)
     - no operating point
     - +0.026
     - 4.42
   * - ff_1v32_m40c_wcs
     - 2.51
     - 238.4 / 63.9
     - 198.4 / 72.2
     - 3.13
     - +0.029
     - 2.93
   * - ss_1v08_125c_bcs
     - 3.12
     - 75.7 / 56.1
     - 69.3 / 56.6
     - 4.73
     - -0.029
     - 11.65
   * - ss_1v08_m40c_bcs
     - 3.04
     - 158.8 / 63.0
     - 138.3 / 66.0
     - 3.19 (1)
     - +0.014
     - 23.73

(1) With the static benches' 10 us pseudo-transient for the operating point
(design notes, OTA), ``signoff sim review/crossed.toml`` on 2026-12-21.
(2) The flash bench stopped with "timestep too small", at 5.58 us at
sf_1v08_125c and at 6.99 us at ff_1v08_125c.

The flash column is from ``signoff sim review/crossed.toml flash`` on
2026-12-21 (split-tail comparator, schematic, no mismatch, one corner a run).

Every OTA DC gain is 64.7 dB or more and every common-mode phase margin 58.9
deg or more where the deck ran. What failed:

- Start-up, with vcm from a plain divider, missed 5 us at sf_1v08_m40c (5.13),
  ff_1v08_125c (5.57) and ss_1v08_m40c_bcs (5.09 us) and stopped with
  "timestep too small" at ss_1v32_m40c. It was mended in the circuit with the
  buffered vcm (design notes, Bias), which the table shows.
- With the buffered vcm, the ota_loop deck at ss_1v32_m40c and the noise deck
  at ss_1v32_m40c and ss_1v08_m40c_bcs found no operating point (gmin stepping,
  source stepping and the transient operating point of 1 us failed). A 10 us
  pseudo-transient of 10 ns steps mended all but the noise deck at
  ss_1v32_m40c, where it stops with "timestep too small". Listed as a miss
  (pending list, crossed_operating_point).
- The nominal I_P - I_N of -0.44 % at ff_1v08_125c exceeds the 0.3 % that DR-2
  aims at (no row judges it). Listed as a miss (pending list,
  crossed_dac_imbalance).
- The flash stopped with "timestep too small" at sf_1v08_125c and
  ff_1v08_125c, the whole-loop transient's failure (R3-1). At
  ss_1v08_m40c_bcs the outer thresholds sit 22.7 and 23.7 mV inside their
  taps (263 mV apart) without mismatch, against the 20 mV row. The inward
  shift grows at the cold corners (8.8 mV at sf_1v08_m40c, 10.9 mV at
  fs_1v08_m40c), as at ss_1v08_m40c (R3-4), and its cause at this corner was
  not looked into. Both are listed as misses (pending list, crossed_flash).
