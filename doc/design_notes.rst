Design notes
============

Failures met while the blocks were designed, each with its cause and the fix
that is in the design now. Figures are from the schematic unless a note says
otherwise.

Loop coefficients
-----------------

The plan's C1 of 42 pF and C2 of 10 pF give an effective Q of 0.75 and f0 of
1.47 MHz in the sampled loop calculation (``python3 python/loopcalc.py``),
because the half-period excess delay and the inner modulator's delay raise both
above their continuous-time values (1.39 MHz, 0.59). C2 was first raised to
11 pF. The comparators then gained a 6.7 ns input filter against kickback (see
the flash), which acts as more quantizer delay and moved f0 to 1.53 MHz. C1 is
now 48 pF differential and C2 11.5 pF per side, for f0 = 1.39 MHz and Q = 0.67
at the nominal source.

A biquad with a free delay fits a low-Q response almost as well with more delay
and a higher f0, so at Rs = 500 Ohm the fitted f0 read 1.63 MHz. The report now
fits the delay once at the nominal source and keeps it for the other sources.

Transistor tones at 1.4 and 3 MHz with Rs of 0.5, 1 and 2 kOhm (``make
review-f0``, tt_1v20_25c, extracted DAC core, 2026-12-20) all ran through. A
biquad with a shared f0 and delay and one Q a source does not fit them: the
least-squares fit ran to the edge of its delay range. The magnitudes were
compared with the sampled loop calculation instead, with the transistors' own
passband gain error (-0.35 dB) taken out:

.. list-table::
   :header-rows: 1

   * - Rs
     - 1.4 MHz, transistors (dB)
     - 1.4 MHz, calculation (dB)
     - 3 MHz, transistors (dB)
     - 3 MHz, calculation (dB)
   * - 500 Ohm
     - -9.75
     - -9.46
     - -16.08
     - -16.12
   * - 1 kOhm
     - -3.51
     - -3.54
     - -9.81
     - -13.50
   * - 2 kOhm
     - +1.81
     - +1.95
     - -10.55
     - -12.55

At 1.4 MHz, where the magnitude moves most with f0, the transistors agree with
the calculation within 0.3 dB at every source, while a 5 % change of C1 and C2
in the calculation moves these points by 0.5 to 1.1 dB. f0 therefore sits at the
calculation's 1.39 MHz within about 3 %, inside the 5 % that the specification
allows, and C1 and C2 were left as they are. The two-point fit of 1.53 MHz at
1 kOhm came from the phase, which carries a measurement offset and the excess
delay below, not from f0.

At 3 MHz the transistors attenuate up to 3.3 dB less than the calculation. Ten
nanoseconds more loop delay in the calculation brings the 3 MHz points within
2.2 dB and keeps the 1.4 MHz points within 0.75 dB, so the loop has excess delay
that the calculation lacks (comparator regeneration, the OTAs' own poles and the
DAC's settling are candidates). It is not placed yet.

OTA
---

A simple NMOS-pair first stage could not reach 60 dB: the intrinsic gain of the
kit's NMOS is only 20 to 30 even at L of 2 to 4 um, and the 25 kOhm Rin2 loads
the second stage. A telescopic cascode does not fit at 1.08 V with the inputs at
0.55 VDD (the tail sits at 0.4 V at 125 C). The first stage is a folded cascode.

With the common-mode correction on the fold sources, the output common mode sat
30 to 40 mV off, because the NMOS mirror ratios move about 4 % per 0.1 V of
V_DS, and the feedback share added flicker noise. The correction now goes into
the tail, the bias references are cascoded to match the V_DS of the devices they
mirror, and every mirror uses one finger width (8 um against 10 um fingers alone
had caused a 4 % error).

Flicker noise was 208 nV/sqrt(Hz) at 1 kHz. L of 4 um on the fold sources, an
80/1.2 um input pair and moving the feedback share out of the fold brought it to
97 nV/sqrt(Hz) at ss_1v08_125c.

The UGF at ss_1v08_125c was 60 to 75 MHz because the fold node's pole was low.
The cascodes and sinks now carry 15 uA, and the Miller branch is 0.8 pF with a
2 kOhm zero resistor.

The cascode bias from a plain long diode let the fold V_SD drift from 0.31 to
0.42 V over temperature and pushed the bias sink into triode at ss_1v08_125c. A
diode at cascode density with a 63 kOhm rppd drop holds the fold V_SD near
0.32 V.

At ss_1v08_m40c the output PMOS loads had 22 to 29 mV of headroom at the top of
the swing, because they were mirrored from the L = 4 um fold reference. A
separate load reference gives 56 to 62 mV.

After a supply ramp the outputs latched near ground: the summing nodes followed
the outputs down through C2 and C3, the input pair turned off and drove the
first stage high. A start-up branch now pulls the first stage down while the
output common mode is far below vcm, and draws under 5 nA once it is not.

At ff_1v32_m40c OTA1's phase margin in its loop was 53.1 deg against the 55 deg
row (ota_loop, schematic): the 2 kOhm zero resistor put the left-half-plane zero
below the unity-gain frequency, which it lifted to 278 MHz, next to the fold
node's pole. 2.6 and 3 kOhm made it worse (23.9 and 4.3 deg); 1.0 pF of Miller
capacitance gave 61.6 deg but only 61.7 MHz for OTA2 at ss_1v08_125c. 1.6 kOhm
gives 59.5 deg at ff_1v32_m40c and 75.5 and 68.6 MHz for OTA1 and OTA2 at
ss_1v08_125c.

The common-mode loop measured at the feedback pair's gate showed a right-half
plane pole, because the summing nodes follow the output common mode through C2
and C3 and close a second common-mode loop through the tail. The common-mode
sense resistors now come out on their own pins (sensep, sensen), tied to the
outputs a level up, so that a testbench breaks every loop at the outputs.

OTA2 reaches 68.7 MHz in its loop at ss_1v08_125c, against the 75 MHz that the
architecture budgets for it (the row is 60 MHz). A bias 25 % higher (the bias
block's MP3 at 20 um) gave 80.9 MHz there with every ota_loop row still met
(phase margin 65.1 deg or more, common-mode margin 51.1 deg at ff_1v32_m40c),
but it brings the two OTAs to 1.02 mW at tt_1v20_25c against their 0.96 mW
budget (0.94 mW now, supply current at the ota_loop operating point), so it was
not kept. The budget's margin covers the excess delay that a slow inner
integrator adds to the loop, about 1/(2 pi UGF). In the sampled loop
calculation with that delay added (``python/loopcalc.py``), an OTA2 at 60 MHz
instead of 75 MHz moves f0 from 1.427 to 1.437 MHz, Q from 0.659 to 0.657 and
the 3 MHz attenuation from 13.07 to 12.96 dB, and leaves the 100 kHz gain
unchanged to 0.001 dB. At 68.7 MHz the figures are 1.431 MHz, 0.658 and
13.03 dB. The phase margin (71.3 deg) and DC gain (66.0 dB) at that corner keep
the budget's other two targets, and the whole loop at ss_1v08_125c gives
-0.047 dB of gain error (table under Bias).

Both OTAs leave the supply ramp at the upper rail at every corner. Their output
loads are biased 0.2 to 0.4 us before the fold sources, whose reference has its
cascode gate on vcm, and vcm lags the ramp by 0.2 to 0.3 V while x and the
summing nodes charge through Rcm. When the fold sources come on, the outputs
fall within 0.1 us and pull the summing nodes through C2 and C3 below the input
pair's turn-on, so each OTA then sits at the lower rail until its start-up
branch and the summing nodes lift it again, 0.5 to 1 us later. In the upper
state the tail's V_DS rises to 0.4 to 0.6 V and the tail sinks 25 to 30 % more
through the drain-induced shift, which is more than the 20 uA range of the
common-mode injection. At ss_1v08_m40c the input pair turns on only 0.1 to
0.15 V below vcm, and the excursion can repeat once or twice, which sets the
start-up time there (see DAC and drivers). Four changes were tried on copies of
the startup deck at ss_1v08_m40c and none was kept:

- a start-up branch four times wider ended the lower state at once in one run,
  and with the longer hold of the gate-line loops left OTA2 swinging
  between the rails to the end of the record;
- a matching branch for the upper state (tail injection once the feedback pair
  carries 85 % of its tail) left both OTAs oscillating to the end of the 8 us
  record. Its first run stopped with "timestep too small" at 0.568 us and ran
  with a 2 ns maximum step;
- twice the common-mode tail and injection made the common-mode loop unstable
  (-23 deg at tt_1v20_25c);
- a vcm divider ten times stiffer, as an experiment, and 1 pF holding the load
  reference to vdda left the upper excursion as it was.

The late settling of x and of both output common modes came from vcm, not from
the OTAs (see Bias). With vcm buffered and the start-up branch unchanged, every
corner settled within 4.13 us, but the OTAs met the stiffer vcm differently. At
fs_1v08_m40c OTA2 left the lower rail, overshot to the upper rail and swung
between the rails with a period near 0.2 us, until 4.13 us without the 100 kOhm
resistor of the vcm block and to the end of the 8 us record with it. Changes
tried at fs_1v08_m40c on copies of the startup deck (schematic, 2026-12-20),
with the buffered vcm and that resistor:

.. list-table::
   :header-rows: 1

   * - change
     - fs_1v08_m40c (us)
     - ss_1v08_m40c (us)
   * - none (MN15 1/0.5 um)
     - not settled
     - 3.32 (without the resistor)
   * - NMOS followers from lowcm onto both inputs, 1/0.5 um
     - 4.19
     - not run
   * - start-up threshold MN14 at 19 um instead of 18 um
     - 2.98
     - not run
   * - MN15 at 0.5/1 um
     - 3.09
     - not settled
   * - MN15 at 1/1 um
     - 2.77
     - 3.45

The followers lift the summing nodes while the output common mode is low, and
left the cycle in place. A threshold of 19 um sits 5 % below the full current
of MP10, which leaves little room for the mismatch of that mirror, so it was
not kept. With the
pull-down four times weaker, OTA1 at ss_1v08_m40c took so long to leave the
lower rail that it overshot to the upper one, and it cycled between them with a
period near 1.5 us to the end of the record. MN15 is now 1/1 um, half its former
strength. At fs_1v08_m40c and ss_1v08_m40c each OTA then leaves each rail
once. The upper state itself is still
there, and removing it needs the load reference to follow the fold reference at
power-up, or a common-mode path with more range than the tail's drain-induced
shift.

Before the four-unit sink-loop replicas, the startup deck stopped with
"timestep too small" at 0.469 us at ss_1v32_m40c, naming inp. At that instant
vdda is at 0.62 V and the six comparator outputs, which rise with the supply,
cross the threshold of the encoder's input inverters, so that most encoder
gates switch within one step. Copies of the deck cut to 0.5 us with the same
maximum step (3.9 ns) ran through with KLU, with reltol = 1e-4, without the
encoder, without either DAC, without the OTAs, and as the encoder alone driven
by the recorded comparator outputs. The flash, encoder, bias and vcm alone,
with the integrators replaced by their resistive loads, followed the same
waveforms to 0.5 us and ran through as well. No smaller deck shows the stop,
so it is a failure of the step control on the whole netlist at that switching
instant, not a fault of one block. The merged netlist runs through at
ss_1v32_m40c (3.61 us with the divider, 3.04 us now).

Start-up with the divider and with the buffered vcm and MN15 at 1/1 um
(``signoff sim signoff/cacfilteradc.toml startup`` for the first four corners,
``signoff sim review/crossed.toml startup`` for the others, schematic,
2026-12-20). The slowest of x and the OTA output common modes is 3.52 us at
ss_1v08_125c, and the sink line, which is the DAC's, sets 4.59 us at
ff_1v08_125c:

.. list-table::
   :header-rows: 1

   * - corner
     - divider (us)
     - slowest
     - buffered (us)
     - slowest
   * - tt_1v20_25c
     - 3.26
     - x_cm
     - 2.72
     - sink line
   * - ss_1v08_125c
     - 4.32
     - x_cm
     - 3.52
     - x_cm
   * - ss_1v08_m40c
     - 4.18
     - sink line
     - 3.45
     - x_cm
   * - ff_1v32_m40c
     - 3.15
     - x_cm
     - 2.26
     - x_cm
   * - sf_1v08_m40c
     - 3.12
     - v2_cm
     - 3.09
     - x_cm
   * - sf_1v08_125c
     - 3.81
     - x_cm
     - 3.11
     - x_cm
   * - fs_1v08_m40c
     - 3.48
     - x_cm
     - 2.77
     - x_cm
   * - fs_1v08_125c
     - 3.68
     - sink line
     - 3.07
     - sink line
   * - ff_1v08_125c
     - 5.40
     - x_cm
     - 4.59
     - sink line
   * - ss_1v32_m40c
     - 3.61
     - x_cm
     - 3.04
     - x_cm
   * - ff_1v32_m40c_wcs
     - 3.51
     - x_cm
     - 2.51
     - x_cm
   * - ss_1v08_125c_bcs
     - 3.79
     - x_cm
     - 3.12
     - x_cm
   * - ss_1v08_m40c_bcs
     - 3.42
     - v2_cm
     - 3.04
     - sink line

On the merged netlist (buffered vcm and the comparators' gate filters on v2),
the CI run of 2026-12-21 found no operating point for the first of the
ota_loop deck's ten analyses at ss_1v08_m40c (gmin stepping, source stepping
and the transient operating point failed), while the later ones converged from
where it stopped. The deck then gave no figure at that corner. An extra
operating point ahead of the first analysis (a copy of that run's deck) let the
first analysis through, but the second failed the same way and the run reached
the 10 min limit. The operating point with the buffer needs starting guesses
for its internal nodes or a buffer that starts from the divider's voltage. Not
fixed yet; the OTA rows stand on the pending list for that corner.

The state with both OTAs at the upper rail (OTA1's outputs at 1.076 V, OTA2's
at 1.080 V, vcm at 0.634 V), which a transient operating point of 1 us
(``optran 0 0 0 1n 1u 0``) gives for the static core at ss_1v08_m40c, is not a
DC solution. ngspice keeps the last step of the pseudo-transient as the
operating point without a DC iteration, and at 1 us the core is still in its
start-up, where both OTAs sit at the upper rail (see above). The currents of
that state do not balance: 6.8 uA flows out of OTA1's summing nodes through R1
and Rcm, which only the input pair's gate capacitance can supply, and 268 uA
flows into the vddd source, which drives switch gates alone. Newton started from
every node of that state (as nodesets) did not converge, and the default
pseudo-transient that followed ended in the normal state. A pseudo-transient of
10 us with 10 ns steps reaches the normal state directly (v1 at 0.609 V, v2 at
0.615 V, vcm at 0.590 V), and a 1 us transient from there moves v1 and v2 by
less than 0.1 mV (copies of the ota_loop deck's netlist, schematic,
2026-12-21).

Each OTA's common-mode loop has one solution. A deck with OTA1 in its Rauch
network (Rcm, C1, R1, C2 with 1 GOhm across it, Rin2 as its load), the bias
block and the vcm block had the sense pins driven from a source swept from 0 V
to VDD in 5 mV steps. A second deck closed OTA1's loop and swept OTA2's sense
pins in the same way, with OTA2 in its own network. In both, the output common
mode falls monotonically from the upper rail to the lower one and equals the
sense voltage at exactly one point at every corner below. At ss_1v08_m40c the
closed loop converges to the same 0.609 V from outputs set to 1.07 V and to
0.02 V by nodesets. No clamp or wider common-mode range was added, because
there is no second state to remove.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - OTA1 output common mode (V)
     - OTA2 output common mode (V)
   * - tt_1v20_25c
     - 0.653
     - 0.647
     - 0.646
   * - ss_1v08_125c
     - 0.588
     - 0.588
     - 0.587
   * - ss_1v08_m40c
     - 0.590
     - 0.608
     - 0.616
   * - ff_1v32_m40c
     - 0.719
     - 0.704
     - 0.702
   * - ss_1v32_m40c
     - 0.720
     - 0.723
     - 0.724
   * - ss_1v08_m40c_bcs
     - 0.590
     - 0.610
     - 0.617

What fails at ss_1v08_m40c is Newton's method on the whole static core, with
gmin and source stepping, and the default pseudo-transient of 100 ns steps,
which stops with "timestep too small". The OTAs with the bias and vcm blocks
alone converge at once, and so do they with the flash and the main DAC added.
With DAC2 added as well the iteration fails, and without the flash it converges
only by source stepping. With the OTAs' start-up branches disabled (MN15's
gates on vssa), Newton converged at ss_1v08_m40c but still failed at
ss_1v32_m40c and ss_1v08_m40c_bcs, so the branch is not the cause alone and
was kept. Gmin and source steps raised to 100 and itl1 to 1000 did not help.

The ota_loop deck with ``optran 0 0 0 10n 10u 0`` ahead of its first analysis
(copies of the deck, schematic, 2026-12-21) gives every figure at the four
locked corners and at two crossed ones. At tt_1v20_25c, ss_1v08_125c and
ff_1v32_m40c the figures equal those of the deck without that line (a run of it
at tt_1v20_25c, CI's figures at the other two), so the pseudo-transient reaches
the Newton solution where both exist. One run takes
3.3 to 4.6 min of one core, against about 2 min with Newton at tt_1v20_25c.

.. list-table::
   :header-rows: 1

   * - corner
     - OTA1 UGF (MHz) / PM (deg)
     - OTA1 gain (dB)
     - OTA2 UGF (MHz) / PM (deg)
     - OTA2 gain (dB)
     - CM PM OTA1 / OTA2 (deg)
   * - tt_1v20_25c
     - 129.0 / 68.8
     - 70.1
     - 110.3 / 71.8
     - 69.7
     - 71.6 / 60.8
   * - ss_1v08_125c
     - 75.8 / 71.2
     - 66.4
     - 67.0 / 71.8
     - 66.0
     - 77.5 / 65.3
   * - ss_1v08_m40c
     - 176.0 / 73.4
     - 71.1
     - 144.8 / 78.6
     - 70.8
     - 73.2 / 63.5
   * - ff_1v32_m40c
     - 200.0 / 60.5
     - 73.0
     - 166.2 / 66.8
     - 72.7
     - 61.8 / 52.6
   * - ss_1v32_m40c
     - 207.6 / 70.3
     - 72.9
     - 169.4 / 77.3
     - 72.7
     - 70.2 / 61.6
   * - ss_1v08_m40c_bcs
     - 158.8 / 63.0
     - 71.2
     - 134.7 / 66.9
     - 70.9
     - 69.3 / 58.6

The noise bench's core deck with the same line gives 3.28 nA at ss_1v08_m40c,
as without it, and 3.23 nA at ss_1v32_m40c and 3.19 nA at ss_1v08_m40c_bcs,
where CI's runs found no operating point. The line is now in the ota_loop and
ota_swing decks, in the codes deck and in the noise bench's core deck. With it,
``signoff sim signoff/cacfilteradc.toml ota_loop`` at ss_1v08_m40c and
tt_1v20_25c gives the figures of the table above, and the noise bench gives
3.28 nA at ss_1v08_m40c (2026-12-21).

The whole-loop decks keep their 1 us pseudo-transient of 1 ns steps. With 10 ns
steps over 10 us the tone deck's operating point failed at tt_1v20_25c (KLU
reported a singular matrix at an internal node of Rin2's resistor, and the
pseudo-transient stopped with "timestep too small"), so those decks start from
a point 1 us into the start-up, and the 2 us before the record absorb the rest.

Guesses for the vcm buffer's inner nodes were tried first. Written directly into
a copy of the ota_loop deck, one set of values let Newton converge at
ss_1v08_m40c and another, closer to the solution, did not. Through ``signoff
sim`` they could not be used at all: the tool rewrote ``v(xcore.xvcm.ref)`` in
the .nodeset line to ``v(xcore.xvcm_ref)``, which ngspice rejects as a syntax
error, while the same form of name in .save and meas lines is left as written.
Without a guess for vcm itself the first eight analyses converged and the
first with 1 MOhm feedback did not, and the noise deck then lost its operating
point at ss_1v08_m40c, so the static benches keep the vcm guess.

The planted fault of the Miller capacitors (80 fF for 0.8 pF) makes both OTAs
unstable in their loops. With the pseudo-transient as the only method, the
faulty core oscillates and the pseudo-transient stops with "timestep too
small" at every corner, so ota1_pm has no figure and the fault is not judged
(CI run of commit 3c173be). On a copy of the project with the fault, ``optran
1 1 1 10n 10u 0`` and ``optran 1 1 0 10n 10u 0`` (Newton and gmin stepping
first) gave an operating point at tt_1v20_25c by gmin stepping, and ota1_pm
of -36.96 deg, so the fault is caught there. On the clean project, ``optran 1
1 0`` spent over 8 min of CPU on the first of the ten operating points at
ss_1v08_m40c without an end, which would take the deck past its time-out. With
Newton alone ahead of the pseudo-transient (``optran 1 0 0 10n 10u 0``, copy of
the project with the fault, ``signoff sim ... ota_loop``, 2026-12-21), Newton
failed at tt_1v20_25c, after a singular-matrix warning at the node between
two rppd pieces of a DAC sink unit, and the pseudo-transient then stopped as
before, so gmin stepping is what finds the faulty operating point. The deck
keeps the pseudo-transient alone, and the planted fault was moved to the zero
resistors.

The planted circuit fault (2026-12-21) enters the zero resistors RZp and RZn
10 um wide instead of 1 um, an extra digit in the width field that the
schematic's 1.6k label does not show. Each is then 0.163 kOhm in place of
1.61 kOhm (rppd at tt, 27 C, an operating point of the resistors alone), below
the 0.58 kOhm of 1/gm of the driver MN3p at tt_1v20_25c, so the compensation
zero moves into the right half plane. Both OTAs lose 29 to 40 deg of phase
margin but stay stable, the pseudo-transient runs through at every corner, and
the gain rows keep their figures to the last digit. ota1_pm misses by 15.7 deg
or more at every corner, and ota2_pm misses as well. ``signoff sim
signoff/cacfilteradc.toml ota_loop --corner CORNER``, schematic, in this
project and in a copy of it with the patch applied and ``make netlist`` rerun:

.. list-table::
   :header-rows: 1

   * - corner
     - OTA1 PM (deg), clean / fault
     - OTA2 PM (deg), clean / fault
     - OTA1 UGF (MHz), clean / fault
     - CPU (s), clean / fault
   * - tt_1v20_25c
     - 68.84 / 32.24
     - 72.03 / 38.35
     - 129.0 / 111.1
     - 193 / 201
   * - ss_1v08_125c
     - 71.18 / 39.31
     - 71.99 / 43.20
     - 75.8 / 71.4
     - 162 / 167
   * - ss_1v08_m40c
     - 73.39 / 33.66
     - 78.88 / 39.49
     - 176.1 / 121.5
     - 201 / 193
   * - ff_1v32_m40c
     - 60.49 / 23.94
     - 67.10 / 32.33
     - 200.0 / 158.2
     - 226 / 264

The four faulty runs take 825 s of CPU in all, and the slowest corner takes
264 s, which sets the time when the corners run side by side. The faults
check on a configuration that holds the ota_loop bench alone (``signoff run
... --only faults -j 2``) reported the fault caught by ota1_pm at all four
corners. Each of the deck's ten analyses repeats the 10 us pseudo-transient for
its own operating point. That operating point alone took 17.4 s of CPU at
tt_1v20_25c, against 19.3 s for each analysis of the deck, so a run costs 2.7
to 4.4 min of one core (table above) while the pseudo-transient is needed.

Two other slips were run on copies of the deck's netlist with the OTA1 loop
alone. The Miller capacitors at 23 um by 230 um (7.96 pF for 0.80 pF) gave a
UGF of 16.1 MHz at tt_1v20_25c and 33.0 MHz at ff_1v32_m40c, which ota1_ugf
would catch, but the phase margin read there (131 and 139 deg) comes from a
crossing next to the moved zero and means little. The zero resistors at 0.6 um
long (0.224 kOhm) gave 26.8 deg at ff_1v32_m40c and 40.7 deg at ss_1v08_125c,
much as the wide resistors do.

DAC and drivers
---------------

xschem stopped with exit code 10 because the reference's gate sat on a net that
touched only gate pins. The reference is now diode-connected on ib.

Both gate-line loops oscillated near 100 kHz: the replica drain is a
high-impedance node inside a loop that also carries the line capacitance. A
resistor to vpark stabilised them but turned the amplifier offset into a 0.3 %
P/N error. A series RC to vssa (250 kOhm, 4 pF) gives 55 deg or more at every
corner.

At ss_1v08_m40c the source and sink differed by 0.19 %, because the 1 um NMOS
replica switch dropped 70 mV against 44 mV in the cell (narrow devices have a
higher threshold). The cell switches are now built from fingers of the replica
width.

In a bench whose flip-flops had no reset, all three switches of a cell opened at
power-up, the source node hit the rail and pulled vbp from 0.53 to 0.12 V
through the triode gate capacitance for microseconds. The encoder resets to
park, never to all zeros.

A delay chain of L = 1 um gave 1.7 ns to complete a switch-over at
ss_1v08_m40c. L = 0.5 um gives 1.1 ns there and keeps 115 ps of
make-before-break margin at ff_1v32_m40c.

The loop amplifiers' offset was about 7 mV at L = 4 um. L = 8 um brings it to
4 to 9 mV, under 0.05 % of cell current.

Start-up took 4.86 us at ss_1v08_125c. Released 0.3 us after the boost, the
lead capacitors still held the charge of the slewing lines and left a tail with
the time constant RZ CZ (1 to 1.5 us) on both gate lines and, through the parked
cells' P/N difference, on vcm. The hold capacitor is now 1.8 pF, so that hold
outlasts the boost by 0.7 to 1.4 us and both loops settle on the bare 250 kOhm
resistors first.

A boost sink of about 30 uA in place of 4.5 uA was tried as well. With the
source loop sensing loop_p against ib (see below) it brought the source line
within 2 % in 2.4 us instead of 5.4 us at ss_1v08_125c. With loop_p on vpark it
drove vbp about 0.1 V below its final value while vpark was still high, and
start-up took 5.5 us at tt_1v20_25c and 6.0 us at ss_1v08_m40c, so the boost
was kept as it was. Start-up (startup, schematic, 2026-12-20):

.. list-table::
   :header-rows: 1

   * - corner
     - before (us)
     - now (us)
     - source line (us)
     - sink line (us)
   * - tt_1v20_25c
     - 4.15
     - 3.50
     - 2.05
     - 2.55
   * - ss_1v08_125c
     - 4.86
     - 3.93
     - 3.08
     - 3.05
   * - ss_1v08_m40c
     - 4.50
     - 4.38
     - 3.77
     - 3.54
   * - ff_1v32_m40c
     - 3.63
     - 3.35
     - 1.75
     - 2.82

ss_1v08_m40c was then set by the OTAs' common-mode excursion, not by the lines.
With vcm buffered (see Bias) it settles in 3.45 us, set by x, and the sink line
in 3.29 us.

The replica sink (MSINKP) has its drain on loop_p, at vpark, while the reference
diodes sit at V_GS + V_R (0.52 to 0.62 V), so the source replica carries 0.9 %
more than a reference unit at tt_1v20_25c and 1.4 % more at ff_1v32_m40c. The
source-line amplifier was given ib in place of vpark as its reference, which put
the replica sink at the diodes' V_DS and brought the cell currents within
-0.8 and +1.1 % of nominal at every corner. The whole-loop operating point then
failed with KLU at tt_1v20_25c (gmin stepping, source stepping and the transient
operating point), while Sparse found it. The amplifier is back on vpark. The
lasting fix is in the DAC core: a replica sink whose drain sits at the
reference diodes' voltage, or a cascode on it.

The sink loop sets every cell's I_P - I_N. REPPN, a copy of the source units on
vbp, feeds loop_n, and REPN, a copy of the sink units on vbn, is servoed to take
the same current, so a cell's sink matches its source only as far as REPPN and
REPN match the cell's own units. With one half unit in each replica (80 um2 of
gate), I_P - I_N reached 0.345 to 0.413 % in ten seeds (dac_match, schematic),
against 0.3 %, and most of it was common to the three cells of a seed. Each
replica is now four full cell units, 40/4 um in four fingers over one unit bar,
and each replica switch has a cell switch's size (16/0.3 um and 8/0.4 um in
eight fingers), so that it runs at the cells' current density and drops their
V_DS. The sink loop carries 27 uA instead of 3.3 uA.

Thirty seeds at tt_1v20_25c with mismatch on one group of devices at a time
(copies of the dac_match deck, schematic) gave these sigmas of a cell's
I_P - I_N:

.. list-table::
   :header-rows: 1

   * - mismatch on
     - sigma (%)
   * - the cells' own units
     - 0.083
   * - sink-loop replicas, four half units
     - 0.092
   * - sink-loop replicas, four full units
     - 0.061
   * - loop amplifiers
     - 0.017
   * - cell switches
     - 0.002

The cells' own units set a floor. Taken as normal, these figures give a worst of
ten seeds above 0.3 % for about two seed sets in five with half units and about
one in seven with full units, which is why full units were kept.

Worst I_P - I_N of three cells over ten seeds (``signoff sim
signoff/cacfilteradc.toml dac_match --corner C``, 2026-12-20). Without mismatch
the extracted core gives +0.030, -0.059, +0.019 and -0.002 %, and the worst
cell against the mean, the dac_match row, is 0.073, 0.068, 0.075 and 0.077 %:

.. list-table::
   :header-rows: 1

   * - corner
     - one half unit, schematic (%)
     - four units, schematic (%)
     - four units, extracted (%)
   * - tt_1v20_25c
     - 0.345
     - 0.232
     - 0.274
   * - ss_1v08_125c
     - 0.413
     - 0.254
     - 0.216
   * - ss_1v08_m40c
     - 0.379
     - 0.219
     - 0.257
   * - ff_1v32_m40c
     - 0.399
     - 0.207
     - 0.274

The nominal +0.030 % at tt_1v20_25c is the sink-line amplifier's own offset.
loop_n sits 4.1 mV above vpark, because the output device of the NMOS mirror
(MAN8, V_DS 0.53 V) carries 5.7 % more than its diode (MAN7, 0.32 V).

The dac_loops bench (``signoff sim signoff/dac.toml dac_loops``, no row) breaks
each gate line between dac_bias and the core with a series voltage source and a
shunt current source, every cell parked and the outputs and vpark held at
0.55 VDD, and takes the loop gain by double injection. The four-unit replicas
give the sink loop eight times its former replica gain. With RZN at 62.5 kOhm
and CZN at 16 pF it kept 43 to 55 deg. Its phase falls steeply above 1 MHz,
where the loop amplifier's mirror poles lie, so a larger CZN alone gains little
at a 1 MHz crossover. A sweep of RZN from 25 to 62.5 kOhm and CZN from 24 to
32 pF chose 35.7 kOhm (0.5 by 70 um) and 27.8 pF (136 um square). The REPPN
units add 27 % to the gate load of vbp, which left the source loop at 53.7 deg
at ff_1v32_m40c (extracted), so CZP is now 7.4 pF (70 um square) instead of
6.0 pF. Phase margin and crossover (dac_loops, 2026-12-20):

.. list-table::
   :header-rows: 1

   * - corner
     - source loop, extracted
     - sink loop, extracted
     - source loop, schematic
     - sink loop, schematic
   * - tt_1v20_25c
     - 57.9 deg at 383 kHz
     - 57.7 deg at 655 kHz
     - 59.1 deg at 399 kHz
     - 56.9 deg at 701 kHz
   * - ss_1v08_125c
     - 59.7 deg at 237 kHz
     - 60.7 deg at 394 kHz
     - 60.7 deg at 246 kHz
     - 60.6 deg at 418 kHz
   * - ss_1v08_m40c
     - 57.7 deg at 454 kHz
     - 59.5 deg at 844 kHz
     - 58.8 deg at 473 kHz
     - 58.0 deg at 906 kHz
   * - ff_1v32_m40c
     - 56.1 deg at 516 kHz
     - 59.1 deg at 977 kHz
     - 57.4 deg at 539 kHz
     - 57.4 deg at 1046 kHz

The same bench on the core before the replica change gives 55.3 and 49.9 deg at
tt_1v20_25c. With the larger replicas the drawn core grew from 35,987 to
41,814 um2 (``signoff run signoff/dac.toml``, 2026-12-20).

DAC core layout
---------------

The DAC core (dac_core) is drawn by one KLayout script from the PDK's PCells
(``make layout``) and signed off on its own in signoff/dac.toml, where it is
clean in the PDK's KLayout DRC deck, matches its schematic in LVS and runs the
dac_match row on its capacitance-only extraction. In signoff/cacfilteradc.toml
it has its layout key, so the tone, dac_match and noise benches simulate the
extracted core, while the loop amplifiers and the bias block stay schematic.

The core is 223.8 by 160.8 um (35,987 um2). The PMOS source half lies above
three output straps and the NMOS sink half below them, drawn as the same
pattern mirrored about the straps. Outward from the straps, each half holds a
band of control lines, the switch row with its own supply tie, the inner unit
row, a channel with both rows' gate strips and a supply tie, the outer unit
row and the stack of rppd bars. ``make layout-png`` draws the picture below.

.. image:: dac_core_layout.png
   :width: 100%

Unit rows. Every row has a full-size dummy (D) at each end, the cells' units
in a common-centroid order, and a centre group of three half-size positions
for the reference and replica units or half-size dummies (d). The inner row
mirrors the outer row's cell order, so each cell has two units in each row at
mirrored positions.

.. list-table::
   :header-rows: 1
   :widths: 14 50

   * - row
     - order, left to right
   * - source, outer
     - D A B C | MREPP d MREPPN | C B A D
   * - source, inner
     - D C B A | d d d | A B C D
   * - sink, inner
     - D C B A | MREF0 MSINKP MREF1 | A B C D
   * - sink, outer
     - D A B C | MREF2 MREPN d | C B A D

Resistor stacks. The rppd bars run horizontally, all in one direction, with a
dummy bar at each end of the stack: D, A B C A B C, the half units' pairs,
C B A C B A, D, counted outward from the rows. A half unit's resistor is two
unit bars in series, placed as a nested pair about the centre of the stack
(MREPP innermost and MREPPN outside it; MSINKP innermost, then MREPN, MREF0,
MREF1 and MREF2), so every cell and every pair has its centroid on the
stack's centre. The schematic was changed to match: each 404 um and 332 um
bar is two 202 um or 166 um bars in series, which also makes a half unit's
resistor exactly two unit resistors, heads included.

Wiring. Each unit's source has its own metal4 track over the rows, which
reaches its bar through a metal3 riser in the channel left of the rows. The
drains of a cell land on that cell's bus, and each cell bus, vbp and vbn runs
on metal4 between supply shields. The three switch groups sit under the
inner row's columns 2, 5 and 8 (cells A, B and C), each fed by one drop from
its bus. The source switches are ordered up, park, down and the sink switches
down, park, up, so a switch of one half and the switch of the same cell
across the straps share one metal3 column and meet their strap at one via:
outn is reached by the source's up and the sink's down switches, outp by the
other two, and vpark by both park switches, through the same stubs for every
cell. The straps are 2 um wide on metal4, outn at +3 um, vpark at 0 and outp
at -3 um. The control lines end at the left edge as pins, with a line on the
other supply between them and the straps. The replica drains and loop_p and
loop_n run on a metal3 spine at the right end, next to the replica switches.
All dummies are tied to their supply on metal1.

.. list-table::
   :header-rows: 1
   :widths: 26 40

   * - ports
     - pin
   * - outp, outn, vpark
     - metal4 straps, left edge
   * - upp0 to pkn2 (18 controls), vbp, vbn, ib
     - metal4 lines, left edge
   * - vdda, vssa
     - metal3 straps, right edge
   * - loop_p, loop_n
     - metal3 spine, right end, between the straps

Checks on the drawn core (``signoff run signoff/dac.toml``, 2026-12-20):

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - check
     - result
   * - DRC, PDK KLayout deck with the extra rules
     - no violation
   * - LVS against the schematic
     - 90 devices and 28 ports match
   * - capacitance-only extraction
     - 3754 fF of wiring; vbp 290 fF and vbn 282 fF to their supplies,
       cell buses under 1 fF to each other
   * - dac_match, ten seeds at tt_1v20_25c, extracted
     - worst cell 0.0942 % (sample 3), limit 0.15 %

The same ten seeds on the schematic give 0.0749 % (sample 7, ``signoff sim
signoff/cacfilteradc.toml dac_match --schematic``). The extracted netlist
numbers its devices differently, so each seed draws another mismatch; without
mismatch both give 27.744 uA per cell and an imbalance of 0.0314 %. The
noise bench on the extracted core (``signoff sim signoff/cacfilteradc.toml
noise``, four corners) gives the same zero-code figures as the schematic to
five digits, 3.7292, 4.7893, 3.2804 and 3.0312 nA at tt_1v20_25c,
ss_1v08_125c, ss_1v08_m40c and ff_1v32_m40c, and with three cells steered
14.024 nA against 13.991 nA at tt_1v20_25c.

The whole loop converting the tone at tt_1v20_25c was run four ways
(``signoff sim signoff/cacfilteradc.toml tone``, 2026-12-20). "Lead settings"
is a copy of the tone deck with gear integration, KLU and a 0.5 ns maximum
step (kit notes); the committed deck uses damped trapezoidal integration.

.. list-table::
   :header-rows: 1
   :widths: 16 18 36 12

   * - core
     - deck
     - result
     - CPU
   * - extracted
     - lead settings
     - gain error -0.3504 dB, 1.2652 mW
     - 3492 s
   * - schematic
     - committed
     - gain error -0.3518 dB, 1.2662 mW
     - 2124 s
   * - extracted
     - committed
     - "timestep too small" at 5.329 us (node clk_b), 1 ns after a rising
       edge of the clock source
     - 1347 s
   * - schematic
     - lead settings
     - "timestep too small" at 7.362 us (node inn), 2.8 ns after a rising
       edge of the clock source
     - 1898 s

The two runs that went through used different integration, and the extracted
core's gain error lies 0.0014 dB above the schematic's. Both stops land 1 to
3 ns after a rising edge of the clock source, as the whole loop's known stop
does (the design review, R3-1), whose cause is not found and which moves with
any change of the netlist. With the layout key in place, the committed tone
deck therefore gives no tt_1v20_25c figure until that stop is settled.

The extracted core costs CPU time because Magic extracts every finger as a
transistor of its own: 299 transistors against the schematic's 52, of which
42 are fingers of dummies. The first 1.5 us of the same tone took 449 s of
CPU with the extracted core, 449 s with its wiring capacitors removed and
344 s with the schematic core (one ngspice thread, by hand on copies of the
decks, 2026-12-20). The tone's 30 min budget and its 60 min limit are therefore at risk
with the extracted core at every corner.

Failures met while the core was drawn:

- The first DRC run found pSD.b (120) and EXTB.b (80) between the rppd bars,
  which stood 0.4 um apart, so that their pSD and EXTBlock came 0.04 um apart,
  neither merged nor spaced. The bars are now 0.34 um apart, and their pSD,
  SalBlock and EXTBlock merge.
- The same run found Cnt.d (9) on the NMOS switch gate strips: the contact row
  started at one end of the strip and its last contact came 0.05 um from the
  end of the poly. Contact rows are now centred on the strip.
- Metal2 to metal4 and their vias were off the 5 nm grid (124 to 728
  markers), because stubs were placed at fractions of a device width. Stub
  positions are rounded to 10 nm.
- M3.b and V3.b (3 each) at the straps: the source and sink switches, of
  different widths, were centred in the same pitch, so the drain stubs of a
  cell's source up switch and sink down switch landed 0.4 um apart on the
  same strap. Both halves now start their switches at one offset, and the two
  stubs share a column.
- The first extraction showed 23 fF between neighbouring cell buses (cell B
  coupled to both others) and 10 fF from a replica track to cell A's bus.
  Supply shields now separate every bus, which leaves under 1 fF between
  cell buses. Each cell bus keeps 13.5 to 14.0 fF to vbp, which the shields
  did not change and which is alike for the three cells.

On a clean clone, ``make`` stopped at the extraction: signoff/dac.toml names the
merged netlist as the core's extraction, and ``signoff extract`` refused to run
before that file existed, which it only does after the extraction. The path is
now a variable of signoff/dac.toml, which the Makefile empties for the
extraction (``-D extracted=``).

Flash
-----

A plain StrongARM failed against the 2 kOhm source that OTA2's output presents:
each input device draws a channel charge that depends on its input voltage at
the clock edge, which acts as a gain error on v2 and moved every threshold by
more than 60 mV. Even 1 pF on v2 left errors of -68, -40 and -12 mV. Equal
50 kOhm rppd and 75 fF MIM filters on all four gates make the kick cancel at the
threshold, and clocked dummy devices return the channel charge. The filter adds
6.7 ns to the quantizer's delay, which the loop coefficients include.

With the SR latch's NAND inputs directly on the sense nodes, a rising and a
falling ramp gave different thresholds. Inverter buffers and a NOR latch removed
most of it; about 1.5 mV remains.

The first sizes gave about 10 mV of offset sigma, mostly from the latch NMOS
pair, which is referred to the input with a gain near one, and from the low
reference device, which barely conducts at the outer thresholds. Inputs of
4/1 um and latch NMOS of 8/0.3 um give 5.3 to 6.5 mV.

At ss_1v08_m40c the outer thresholds followed the common mode of v2 against the
ladder's centre: with the ramp's common mode 10 mV above the ladder, the outer
errors were +24.6 and -22.6 mV, 10 mV below it -13.4 and +15.4 mV (``make
review-flash_cm``, no mismatch). The low reference device of an outer comparator
was near weak inversion there, so the pair's balance moved with the common mode.
The four input devices are now 2/4 um in place of 4/1 um: the longer channel has
the lower threshold in this process, which gives the low reference device
V_GS margin at the lowest tap, and the area for matching stays the same. With
the longer devices' gate capacitance the gate filters were at 50 kOhm too slow,
so they are now 36 kOhm (rppd 0.5 by 70 um) with 7 by 7 um MIM, again about
6.7 ns. With the intermediate 49 kOhm filters, ``make review-flash_cm`` gave a
worst error of 7.4 mV at -10 mV and 16.6 mV at +10 mV.

The SR latch's outputs drove the encoder's gates directly, from 0.3 um NMOS and
a 0.6 um PMOS stack at L = 0.13 um, and at ss_1v08_m40c took about 0.45 ns from
0.4 to 0.95 V. The latch now drives only a pair of inverters (1/0.13 um PMOS,
0.5/0.13 um NMOS), and these drive the encoder, so the latch sees one small
load and the encoder a full-swing edge.

The comparator bench (``signoff sim signoff/cacfilteradc.toml comparator``, no
row) clocks the +60 mV comparator, loaded as in the encoder, from the top level's
clock buffers. It finds the threshold from both sides by bisection on a clocked
decision, then steps v2 from 5 mV beyond the threshold to 100 uV past it and
takes the time from the comparator clock's rising edge to the output's 90 %
point. Delay at the 100 uV step, worst of both directions (schematic,
2026-12-20):

.. list-table::
   :header-rows: 1

   * - corner
     - before the change (ns)
     - now (ns)
     - at a 30 mV step now (ns)
   * - tt_1v20_25c
     - 1.75
     - 2.71
     - 1.43
   * - ss_1v08_125c
     - not run
     - 4.78
     - 2.54
   * - ss_1v08_m40c
     - 2.48
     - 3.68
     - 2.19

The run at ff_1v32_m40c did not finish within the bench's 30 min time-out and
gave no figure; its cause was not looked for, as the criterion of the
architecture's Timing section is at ss_1v08_m40c. The bench's tolerances
(reltol 1e-5, charge tolerance 1e-16) make it slow. The delay stays under half a
clock period (15.6 ns), where the encoder registers the decision.

Ten seeds at ss_1v08_m40c with the 2/4 um input devices (``signoff sim
signoff/cacfilteradc.toml flash --corner ss_1v08_m40c``, netlist before the vcm
buffer, 2026-12-20) give 10.68 to 19.22 mV. The outer thresholds sit on average
about 10 mV inside their taps (mean error +10 mV for the lowest, -10 mV for the
highest), and the seeds' sigma of 4.5 to 6.7 mV adds to that. At tt_1v20_25c one
of the CI run's ten seeds gave 20.98 mV, where the 4/1 um devices gave 3.15 to
13.57 mV.

Without mismatch the same inward shift is there at tt_1v20_25c: errors of
+7.81, +5.08 and +2.36 mV for the three lower thresholds and the same with the
opposite sign for the upper three (``signoff sim signoff/cacfilteradc.toml
flash --corner tt_1v20_25c --samples 0``, 2026-12-21), so the thresholds sit
about 2.6 % inside the taps. A smaller deck reproduces it: the ladder with its
bias and vcm, all six comparators on v2, and a ramp of 0.5 mV per clock through
the +300 mV threshold alone. It gave the same -7.81 mV in 2.7 min of CPU. With
one change at a time (schematic, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - deck
     - error of the +300 mV threshold (mV)
   * - as the flash bench: real ladder, v2 through 2 kOhm, ramp centred on 0.55 VDD
     - -7.81
   * - ramp centred on the ladder (6.1 mV lower)
     - -4.31
   * - ideal taps at 0.55 VDD
     - -3.00
   * - ideal taps, v2 driven without the 2 kOhm
     - +0.50
   * - ideal taps, v2 driven without the 2 kOhm, ramp 10 mV above the taps
     - -5.50
   * - ideal taps, clocked dummies removed
     - -10.50

The comparator alone, with ideal taps and v2, is within the ramp's 0.5 mV
step of its tap. The error therefore has three parts:

- The ramp's common mode is 6.1 mV above the ladder's centre, because vcm
  comes out 6.6 mV below 0.55 VDD at tt_1v20_25c. With the four input devices
  on one tail, the pair at the high taps takes current from the pair at the low
  taps as the common mode rises, and the outer threshold moved 0.6 mV per mV of
  common mode. This gives 3.5 mV. In the loop, OTA2 holds v2 on vcm, so there
  this part is only OTA2's common-mode offset.
- The two outer taps are 1.3 to 1.6 mV low at the sampling edge from the kick
  of the previous decision, about 1 mV more of the same common-mode error.
- The gate currents that still flow when the clock rises depend on the gate
  voltage. Through v2's 2 kOhm they leave v2 1.7 mV wider than the ramp near
  the outer thresholds, while the taps, behind 2 pF, barely move. This is
  3.5 mV, and it moves with the size of the clocked dummies: ideal taps gave
  -10.5 mV without them, -3.0 mV with 2/4 um dummies, +0.5 mV with 2/5 um and
  +5.0 mV with 2/6 um.

The comparator now has one tail switch per pair (inp with refp, refn with inn),
each 2/0.13 um in place of the shared 4/0.13 um. The pair at the high taps can
no longer take the current of the other pair, and with ideal taps the outer
threshold moves 0.35 mV per mV of common mode at tt_1v20_25c in place of 0.6.
The dummies are 2/5 um, which cancels the part that follows the gate voltage.
Their larger channel would slow the gate filters, so the filters' rppd is 65 um
long (about 33 kOhm) in place of 70 um. The filter delay, read as the phase of
the gate against v2 at 1 MHz with v2 behind 2 kOhm and the mean taken over the
clock's two states, is 7.13 ns against 7.15 ns before (tt_1v20_25c), so the
loop coefficients stay as they are. A shared tail with a precharge to vdda was
tried as well, and gained only 1 mV. Tails of 0.5/1 um were worse than
2/0.13 um (-7.81 mV against -5.81 mV in the small deck, dummies 2/4 um), and
the cause was not looked for.

The small deck gives, for the +300 mV threshold:

.. list-table::
   :header-rows: 1

   * - corner and ramp common mode
     - before (mV)
     - now (mV)
   * - tt_1v20_25c, 0.55 VDD
     - -7.81
     - -3.31
   * - ss_1v08_m40c, 0.55 VDD + 10 mV
     - -23.38
     - -18.38
   * - ss_1v08_m40c, 0.55 VDD - 10 mV
     - not run
     - -1.38

At ss_1v08_m40c the device at the lowest tap is close to weak inversion, and
the split tail helps less there: the two runs above differ by 17 mV for 20 mV
of common mode. vcm sits 4.3 mV below 0.55 VDD at that corner, so
the +10 mV case is a 14.7 mV common-mode error. The flash bench at
ss_1v08_m40c with the ramp 10 mV up (``signoff sim signoff/cacfilteradc.toml
flash --corner ss_1v08_m40c --samples 0 --at cmshift=0.01``, 2026-12-21) gives
errors of +19.38, +11.63 and +3.88 mV and the same with the opposite sign above,
a worst of 19.38 mV against 20 mV. With the ramp 10 mV down
(``--at cmshift=-0.01``) the worst is 3.38 mV.

The comparator bench with the split tail and the new dummies (``signoff sim
signoff/cacfilteradc.toml comparator``, schematic, 2026-12-21), against the
figures of the table above:

.. list-table::
   :header-rows: 1

   * - corner
     - delay at 100 uV before (ns)
     - now (ns)
     - at a 30 mV step before (ns)
     - now (ns)
     - power now (uW)
   * - tt_1v20_25c
     - 2.71
     - 2.64
     - 1.43
     - 1.40
     - 9.74
   * - ss_1v08_m40c
     - 3.68
     - 3.57
     - 2.19
     - 2.11
     - 6.46

The bench ran 20 min at tt_1v20_25c and 24 min at ss_1v08_m40c on one core.

Ten seeds at tt_1v20_25c (``signoff sim signoff/cacfilteradc.toml flash
--corner tt_1v20_25c``, schematic, 2026-12-21, about 15 min of one core a seed)
give a worst error of 6.39 to 16.64 mV, against 9.30 to 20.98 mV before. Seed 3,
which gave 20.98 mV, now gives 9.33 mV. Worst error by seed:

.. list-table::
   :header-rows: 1

   * - seed
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - worst error (mV)
     - 14.94
     - 8.28
     - 9.33
     - 12.57
     - 14.85
     - 13.98
     - 16.64
     - 13.22
     - 15.71
     - 6.39

Mean and sigma of each threshold's error over the ten seeds:

.. list-table::
   :header-rows: 1

   * - threshold (mV)
     - -300
     - -180
     - -60
     - +60
     - +180
     - +300
   * - mean (mV)
     - +3.58
     - +5.73
     - +0.45
     - -1.25
     - -1.33
     - -5.38
   * - sigma (mV)
     - 4.75
     - 7.01
     - 6.53
     - 8.86
     - 6.10
     - 6.07

The means carry about 2 mV of uncertainty from ten seeds, and an inward part of
about 3 to 5 mV remains at the outer thresholds, as the small deck's -3.31 mV
shows. The random part is now the larger one: sigma is 4.8 to 8.9 mV against
the 5 mV of the architecture's budget, and the two seeds over 15 mV (7 and 9)
come from the +60 and -180 mV thresholds, not the outer ones. Bringing it down
needs larger latch and input devices, which was not tried.

With this comparator the seeds at the slow corners spread wider (``signoff sim
signoff/cacfilteradc.toml flash``, schematic, 2026-12-21). At ss_1v08_m40c the
ten seeds give 12.32 to 25.04 mV, with seed 3 at 25.04 mV and seed 9 at
20.03 mV over 20 mV; the earlier comparator gave 10.68 to 19.22 mV there. At
ss_1v08_125c the ten seeds give 11.69 to 20.57 mV, seeds 7 (20.14 mV) and 9
(20.57 mV) over.
At ff_1v32_m40c the ten seeds give 5.94 to 17.76 mV, met. The locked row runs at tt_1v20_25c, but the
architecture asks for ten seeds within 20 mV at each corner, so the random part
has to come down further (pending list).

Without mismatch at the crossed corners (``signoff sim review/crossed.toml
flash``, schematic, 2026-12-21) the outer thresholds sit 8.8 mV inside their
taps at sf_1v08_m40c and 10.9 mV at fs_1v08_m40c, and 22.7 and 23.7 mV inside
at ss_1v08_m40c_bcs, where the taps are 263 mV apart, against the 20 mV row.
The inward shift grows at the cold corners as at ss_1v08_m40c, and its cause at
ss_1v08_m40c_bcs was not looked into. At sf_1v08_125c and ff_1v08_125c the
bench stopped with "timestep too small" (Benches). Both stand on the pending
list (crossed_flash).

The ladder's mirrors lost up to 6 % of current because the diode and output
V_DS differed. Long L and a diode in strong inversion bring it to 4 % or less.

The flash bench took 10.6 min of CPU a sample (``signoff sim
signoff/cacfilteradc.toml flash --corner tt_1v20_25c --samples 0``, schematic,
2026-12-21, 635 s). Its 300 clocks cost about 2.1 s each, and only the few
clocks next to a threshold decide it. A copy of that deck cut to its first
window (50 clocks) kept 109 accepted time points and 447 Newton iterations a
clock. Of those points, 48 were steps of exactly the 0.5 ns maximum between the
clock edges, and device evaluation took 91 % of the CPU time. With a 2 ns
maximum step the window kept 30 % fewer time points but needed only 18 % fewer
iterations and 13 % less CPU time, because the iterations go to the clock
edges. Without the six flip-flops on the comparator outputs, 192 of the deck's
433 PSP devices, it took 46 % of the CPU time for about the same time points.

The bench now makes two runs from the operating point, both centred on each
comparator's own tap difference. The first holds six levels 10 mV apart
across +-25 mV, a level a clock, and brackets each threshold. The second ramps
at 2 mV a clock as before, ten clocks (now twelve, see below) through each bracket widened by 4 mV
below and 2 mV above, with every decision on an odd millivolt and one clock of
settling after each jump. A threshold beyond the outer levels gets a 10 mV bracket past
them, so the ramps reach at least 37 mV from the tap. The post script reads
each threshold only inside its own ramp and fails the run unless that
comparator starts low and ends high there and every other comparator stays on
its own side. The decisions drive kit inverters (sg13g2_inv_1) in place of
flip-flops. The encoder puts the same gate on four of the six raw outputs, and
its input has about twice the gate area of a flip-flop's D input. clk_b carries
six more, the gate load of the flip-flops' clock pins. The two runs take 43 and
67 clocks, 110 in all. The design-review variant on stiff taps (``signoff sim
signoff/cacfilteradc.toml flash_stiff --corner tt_1v20_25c --samples 0``) uses
the same runs and puts every threshold on its tap to the 2 mV step, in 141 s.

Thresholds of the two benches on the same samples (``signoff sim
signoff/cacfilteradc.toml flash --corner tt_1v20_25c``, schematic, 2026-12-21).
The earlier bench ran with ``--samples 0`` and ``--samples 2``, the present one
with ``--samples 0`` and in the ten seeds below:

.. list-table::
   :header-rows: 1

   * - sample
     - bench
     - thresholds (mV)
     - CPU (s)
   * - no mismatch
     - before
     - -298, -178, -60, 60, 178, 298
     - 635
   * - no mismatch
     - now
     - -298, -178, -60, 60, 178, 298
     - 160
   * - seed 1
     - before
     - -304, -164, -62, 60, 176, 300
     - 649 (mean of seeds 1 and 2)
   * - seed 1
     - now
     - -304, -164, -62, 60, 176, 300
     - 155
   * - seed 2
     - before
     - -292, -170, -58, 66, 182, 294
     - 649 (mean of seeds 1 and 2)
   * - seed 2
     - now
     - -292, -170, -58, 66, 182, 296
     - 164

The highest threshold of seed 2 moved by one 2 mV step. The ten seeds of the
row (``signoff sim signoff/cacfilteradc.toml flash --corner tt_1v20_25c -j 2``,
schematic, 2026-12-21, two runs side by side with other benches on the machine)
give the same worst errors as the ten seeds above to 0.01 mV, 6.39 to 16.64 mV.
CPU time of each ngspice run, read from the process:

.. list-table::
   :header-rows: 1

   * - seed
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - worst error (mV)
     - 14.95
     - 8.28
     - 9.33
     - 12.58
     - 14.85
     - 13.98
     - 16.64
     - 13.22
     - 15.71
     - 6.39
   * - CPU (s)
     - 155
     - 164
     - 156
     - 165
     - 172
     - 168
     - 168
     - 179
     - 135
     - 128

At ss_1v08_m40c the first three seeds give 16.80, 14.61 and 19.04 mV (``signoff
sim signoff/cacfilteradc.toml flash --corner ss_1v08_m40c --samples 3 -j 2``,
schematic, 2026-12-21, 129 to 176 s each). Seed 3 is given above as 25.04 mV,
but the earlier deck, run by hand on that run's own models and seed, gives
19.04 mV as well, with all six thresholds equal to the present bench's (674 s).
What gave 25.04 mV was not found.

Without mismatch the bench gives 9.28 mV at ss_1v08_125c and 3.76 mV at
ff_1v32_m40c (``signoff sim signoff/cacfilteradc.toml flash --corner
ss_1v08_125c,ff_1v32_m40c --samples 0 -j 2``, 134 and 160 s). At the crossed
corners sf_1v08_125c and ff_1v08_125c, where the earlier bench stopped, it runs
through and gives 6.57 and 4.51 mV (``signoff sim review/crossed.toml flash
--corner sf_1v08_125c,ff_1v08_125c --samples 0 -j 2``, 151 and 160 s). With
flip-flop loads in place of the inverters the deck also runs through there, and
gives the same thresholds except at the inner comparators. At ff_1v08_125c both
sit one 2 mV step further in. At sf_1v08_125c the +60 mV comparator decided
high, low and then high again around its threshold, so the last low decision
moved it two steps up. Why the earlier bench stopped at these corners was not
looked for.

Attempts on the way, on copies of the signoff decks run by hand, two side by
side, at tt_1v20_25c unless named (2026-12-21):

- The two runs with the flip-flops kept and the ramps widened by 2 mV either
  side (nine clocks, 101 in all) took 214 to 227 s at no mismatch and seeds 1
  and 2, with the thresholds of the table. Four of the ramps at seeds 1 and 2
  kept only one or two low decisions before the flip, because the coarse
  levels read up to 1.3 mV above the ramp's threshold, so the ramps were
  widened to 4 mV below.
- Moving each coarse level from the falling clock edge to a quarter period
  after the rising edge changed no bracket at no mismatch and seed 1. It is
  kept, so that a level settles through the gate filters for three quarters of
  a period.
- With the flip-flops and the present ramps, the deck took 275 s with the 0.5
  ns maximum step at no mismatch, 221 s with a 2 ns step at seed 2 and 221 s
  with the default 3.9 ns step at no mismatch, over or close to the 4 min
  budget on the loaded machine. Both longer steps gave the same thresholds and
  ran through, but two runs cannot show that the stops of the whole loop
  (Benches) stay away, so the 0.5 ns step is kept.
- The inverter loads, run beside the 275 s flip-flop run, took 160 s and gave
  the same thresholds. At ss_1v08_m40c seed 3 the flip-flop loads also gave
  the six thresholds of the inverter loads, in 275 s.

The inverter on each decision was then replaced by the encoder's own input load
(spice/encoder_load.spice, the kit cells that the co-simulated encoder puts on
each raw output, 2.9 to 11.5 fF a net against 2.9 fF for one inv_1), so that
every comparator drives the load it has in the loop. Without mismatch and at
seeds 1 and 2 (``signoff sim signoff/cacfilteradc.toml flash --corner
tt_1v20_25c --samples 0`` and ``--samples 2``, 2026-12-21) the thresholds are
those of the table to the 2 mV step, and the nominal run took about 2.5 min of
wall time beside six other runs.

Ten seeds at each of ss_1v08_125c, ss_1v08_m40c and ff_1v32_m40c with ten-clock
fine ramps (``signoff sim signoff/cacfilteradc.toml flash --corner
tt_1v20_25c,ss_1v08_125c,ss_1v08_m40c,ff_1v32_m40c -j 3``, schematic,
2026-12-22) failed the post script at ss_1v08_125c seed 7: the +60 mV
comparator decided low up to 49 mV, high at 51 mV and low again at 53 mV, the
last clock of its ramp, 3 mV above the coarse level that had read high. Near
its threshold a comparator can thus decide high, low and high again over a few
millivolts, and a ramp that ends 2 to 4 mV above the bracket can end on a low
decision. The fine ramps now run twelve clocks and end at least 6 mV above the
bracket. On a copy of that run's deck with twelve-clock ramps the seed gives
16.14 mV (comparator 0) in 198 s of CPU, the +60 mV comparator at 50 mV.

Bias
----

The input mirror is self-cascoded. An 18.7 kOhm rppd between the ibias pin and
the mirror gates sets the gates of two L = 1 um cascodes, so the diode and the
output see the same V_DS (0.19 to 0.27 V over the corners) whatever pgate does.
It costs no current. The output cascode keeps 0.19 V of V_DS at ss_1v08_125c,
and the ibias pin sits at 0.55 to 0.67 V.

The plain mirror read high because its diode sat at 0.41 to 0.49 V and its
output at pgate (0.44 to 0.77 V), and the drain-induced shift of the kit's NMOS
at L = 4 um moves the current by several percent over that span. L = 16 um had
not helped. Mirror ratio (output over diode, operating point of the dac_match
deck), nominal cell current (``signoff sim signoff/cacfilteradc.toml dac_match
--samples 0``) and the whole loop's gain error (the tone deck with gear, KLU and
a 0.5 ns maximum step), all on the schematic of 2026-12-20:

.. list-table::
   :header-rows: 1

   * - corner
     - plain mirror
     - self-cascoded
     - cell current before (uA)
     - now (uA)
     - gain error before (dB)
     - now (dB)
   * - tt_1v20_25c
     - 1.029
     - 1.004
     - 27.73
     - 27.09
     - -0.346
     - -0.138
   * - ss_1v08_125c
     - 0.996
     - 1.000
     - 26.65
     - 26.74
     - -0.028
     - -0.047
   * - ss_1v08_m40c
     - 0.991
     - 1.000
     - 26.18
     - 26.41
     - +0.135
     - +0.063
   * - ff_1v32_m40c
     - 1.073
     - 1.005
     - 29.18
     - 27.42
     - -0.779
     - -0.243

The nominal cell is 26.67 uA. The tone runs were made before the mirror devices
grew to 8/8 um (below), whose cell currents differ from the final ones by 0.15 %
or less, under 0.013 dB. What remains is the PMOS output mirror (ib_dac at 0.52
to 0.62 V against pgate, -0.6 to +0.7 %) and the replica sink of the DAC core
(see DAC and drivers). The OTA bias moves with the mirror, 2.5 % less at
tt_1v20_25c and 6 % less at ff_1v32_m40c, and every ota_loop row is still met
(OTA1 phase margin 60.4 deg at ff_1v32_m40c).

With the cells steered, the DAC's noise comes from its bias chain, because every
steered cell copies the same gate lines: 4.42 nA at code 1 and 13.24 nA at code 3
(noise bench, tt_1v20_25c), three times, not the square root of three. The
.noise contributions at code 3 put 74 % of the power in the four mirror devices
of this block (MN1, MN2, MP1 and MP4, 5.6 to 5.7 nA each, 63 to 81 % flicker),
16 % in the replica chain of the source line (the replica sink's and the source
replica's rppd and the source replica), and the rest in the sink loop's replicas
and the reference diodes. The NMOS pair is
now 8/8 um in place of 4/4 um, with the cascode resistor raised from 15.6 to
18.7 kOhm so that its V_DS stays the same, and the input-referred noise at
code 3 falls from 13.75 to 12.28 nA at tt_1v20_25c and from 14.39 to 13.42 nA
at ss_1v08_125c (the zero-code row is unchanged). PMOS mirror devices of 32/8 um
as well gave 10.21 nA of DAC noise at code 3, but their gate load on pgate
slowed the bias line and start-up at ss_1v08_m40c went from 4.38 to 4.60 us, so
they were not kept. The replica chain's resistors are the DAC core's.

vcm was an rppd divider with 15 kOhm at its tap and 10 pF of MIM. The same node
is the DAC's park node, so it takes the parked cells' source current and
returns their sink current, and until both gate lines have settled the
difference flows into the divider. In the startup deck at ff_1v08_125c, with
vcm fed from an ideal 0.55 VDD source through 500 Ohm in place of the divider,
that source delivered up to 75 uA during the ramp, 4 uA from 3 to 4 us and
0.5 uA at 8 us. Through the divider this held vcm 10 to 30 mV low until the sink
line had settled, and x (through Rcm) and both OTA output common modes (through
their common-mode references) followed it. With the ideal source behind
500 Ohm, 3 kOhm and 8 kOhm, x settled in 2.32, 2.62 and 4.89 us, against
5.57 us with the divider. These were copies of the startup deck on the netlist
before the four-unit sink-loop replicas (schematic, 2026-12-20).

vcm is now driven by a buffer, and the divider (twenty units of 46 squares,
4.3 uA at 1.2 V) only sets its reference, ref. An NMOS pair compares ref with
vcm, and its diode loads are mirrored eight times into a PMOS source and,
through an NMOS mirror, an NMOS sink, which drive vcm push-pull. The 10 pF MIM
is the dominant pole. A 100 kOhm rppd from ref to vcm gives vcm a DC path while
the buffer is off. Without it, gmin and source stepping failed in the ota_loop
deck at ss_1v08_m40c and ff_1v32_m40c, and each operating point came from a
transient, several minutes of CPU per corner. Because ref is not decoupled, the
same resistor raises the output impedance by about half. With diode loads of
2/2 um the pair's drains sat 50 mV above its tail at ff_1v08_125c, and the
output impedance rose to 4.5 kOhm, so the loads are 4/1 um.

The buffer alone, loaded with the two gate-line compensation branches (their
resistors to vcm, their capacitors to ground), on the schematic of 2026-12-20:

.. list-table::
   :header-rows: 1

   * - corner
     - vcm - ref (mV)
     - supply current (uA)
     - output impedance at 100 kHz (kOhm)
   * - tt_1v20_25c
     - -4.2
     - 70.0
     - 1.74
   * - ss_1v08_125c
     - -3.9
     - 55.0
     - 2.77
   * - ss_1v08_m40c
     - -2.6
     - 49.1
     - 1.85
   * - ff_1v32_m40c
     - -4.7
     - 91.5
     - 1.14
   * - ff_1v08_125c
     - -4.8
     - 73.6
     - 2.20

The divider alone drew 20 uA at tt_1v20_25c, so the block adds 50 uA (60 uW).
Without the 100 kOhm resistor, a 20 uA load step settled with one overshoot of
about 20 % at ff_1v32_m40c. The offset of vcm in mismatch was not run.

With the buffer and MN15 at 1/1 um, every ota_loop row is still met at the four
locked corners. The tightest are OTA1's phase margin (60.5 deg) and OTA2's
common-mode margin (52.8 deg) at ff_1v32_m40c, and OTA2's unity-gain frequency
(68.8 MHz) at ss_1v08_125c. The noise estimate at zero code is 3.02 to 4.79 nA
(``signoff sim signoff/cacfilteradc.toml ota_loop`` and ``noise``, schematic,
2026-12-20). The whole loop's power was not rerun.

At the crossed corners (``signoff sim review/crossed.toml ota_loop``, same day)
eight of nine keep every row, the tightest being the phase margins at
ss_1v08_125c_bcs (56.1 deg for OTA1, 56.6 deg for OTA2, as with the divider).
At ss_1v32_m40c the deck finds no operating point for its first analysis:
dynamic and true gmin stepping and source stepping fail, and the transient
operating point stops with "timestep too small". The same deck cut to one
operating point converges by source stepping when the buffer's internal nodes
(ref, d1, d2, d3, tail) get starting guesses, but ngspice rejected those
nodesets written at the level of the fixture, so the deck was not changed. The
operating point of the whole core with the buffer stays less robust than with
the divider, and this corner is still short.

Benches
-------

The flash post-processor stopped with "input is not a rising ramp" on one
sample: the ramp is the difference of two ideal sources, and on its flat
stretches that difference comes back with rounding of a few femtovolts. A fall
now counts only beyond a microvolt, and a test keeps a real fall failing.

With the runs at full swing inside the ota_loop deck, the operating point with
the outputs at vcm +- 0.25 V could not be found at ff_1v32_m40c (gmin and source
stepping and the transient operating point all failed), and the deck then
printed no figure at all at that corner. The swing runs (DR-7) are now the
separate bench ota_swing, which ``make review-ota_swing`` runs at the four
corners.

The whole-loop decks (tone, step, f0) stopped now and then with "timestep too
small" at a rising clock edge of the comparators, and the same deck stopped at
the same instant each time it was run. With one option changed at a time
(signoff sim tone, schematic, 2026-12-20):

- plain trapezoidal: tt_1v20_25c stopped at 1.454 us;
- trapezoidal with xmu = 0.45: tt_1v20_25c ran through (43 min of CPU),
  ss_1v08_125c stopped at 1.517 us;
- trapezoidal with reltol = 5e-4: ss_1v08_125c ran through, ff_1v32_m40c
  stopped at 1.391 us;
- gear: ss_1v08_125c stopped at 11.33 us, ff_1v32_m40c at 1.797 us;
- gear with gmin = 1e-10: tt_1v20_25c ran through (47 min wall), ss_1v08_125c
  stopped at 11.33 us;
- gear with reltol = 5e-4: ss_1v08_m40c stopped at 1.453 us.

The smallest deck that stops the same way is the flash with the encoder as its
load, driven through 2 kOhm per side by a 1.37 MHz sine of 0.4 V differential,
with the top level's clock buffers, at ss_1v08_m40c. The encoder alone with
random inputs also stops, so the analog blocks are not needed for it. Run for
20 us with one setting changed at a time (schematic, earlier comparator): gear
stopped at 0.484 us, trapezoidal with xmu = 0.45 at 3.018 us, gear with KLU and
a 1 ns maximum step at 2.549 us, gear with KLU and a 0.5 ns maximum step at
5.112 us; the encoder alone with gear stopped at 8.844 us. Without the encoder
the flash ran through 5 us with gear.

A trace of every Newton iteration of a failing step (a wrapper around the kit's
compiled PSP and resistor models that recorded the voltages each device was
evaluated at, used only for this diagnosis) showed the same thing in every stop.
One iteration set diverged: node voltages grew to tens and then hundreds of
volts within a few iterations and ended as NaN. ngspice then cut the step by
eight and tried again, but the kit's OSDI devices start the new attempt from the
last iterate of the failed one, not from the last accepted time point, so every
later attempt starts from NaN and no step size converges. The node named in the
message is only the first node that holds NaN. Two kinds of step diverged:

- At a rising edge of the clock source, ngspice now and then loses the
  breakpoint at the end of the 100 ps edge. The next step is then a tenth of
  the maximum step (390 ps with the 3.9 ns default), and the whole clock tree
  and all six comparators switch within one step. The PSP model has no voltage
  limiting, so Newton overshoots stage after stage (clk_b at -2 V, the sense
  nodes at -12 V and an encoder input at -722 V in a stop at 484.375 ns). These
  are the stops exactly on the breakpoint.
- A step chosen by the truncation-error control just before a fast edge inside
  a cell: a step of 250 ps diverged at the floating stack node of an encoder
  flip-flop, 3.2 ns after a clock edge, while its master latch followed its
  input. These are the stops 1 to 3 ns after the edge.

The cause lies in the simulator and the compiled models, not in the circuit, so
it is met in the deck settings. Every whole-loop tran line gives a 0.5 ns
maximum step, which keeps a lost breakpoint's step at 50 ps, and the decks use
gear integration, which does not ring at the edges, with KLU, which halves the
CPU time. This is a bound on the step and not a cure: the stress deck above
still stops with it, at 5.1 us of 20 after 14 min of CPU. With a charge
tolerance of 1e-16 as well it ran 69 min of CPU without a stop and was ended
there, with its progress unrecorded, so that setting was not kept. The runs that count, the tone at four corners, the step, the six f0 runs
and ten flash samples, run through (Benches and CPU in the design review
record).

With the comparators' output inverters, the operating point failed at
tt_1v20_25c with the latch nodes given as nodesets (gmin stepping, source
stepping and the transient operating point), and at ss_1v08_125c with only the
comparator outputs given. Without them, gmin stepping found it at all four
corners on that netlist, but after the replica change it failed again at
ss_1v08_m40c. The decks now skip gmin and source stepping and find the operating
point with ngspice's pseudo-transient of 1 ns steps over 1 us (``optran 0 0 0 1n
1u 0``), which took about a minute at all four corners.

The lead is not a cure. On the final netlist, with vcm buffered, the tone at
tt_1v20_25c stops at 0.611 us (trouble node ibias, 2 ns after a comparator clock
edge), the same instant in two runs, while on the netlist before the buffer the
same deck ran 53 min of CPU at all four corners without a stop until its 60 min
time-out. The gain row at tt_1v20_25c therefore has no figure from the final
netlist (pending list).

The stop at 0.611 us came back at the same instant with each of these on a copy
of that run's deck cut to 1.5 us (extracted core, 2026-12-21): a transient
iteration limit of 4 and of 100, and a 1 TOhm shunt on every node. KLU reported
a singular matrix at an internal node of Rin2's resistor (r3_cmc) in the
iterations before the stop. With a 0.25 ns maximum step, and without the
nodeset on vcm, which the buffer now drives, the copy ran through 1.5 us. The
decks now set no vcm guess. The tone on that netlist (``signoff sim
signoff/cacfilteradc.toml tone``, four corners, extracted core, 2026-12-21) gave
-0.145 dB at tt_1v20_25c (1.346 mW), -0.109 dB at ss_1v08_125c and -0.242 dB at
ff_1v32_m40c, and stopped at 10.75 us at ss_1v08_m40c (node inn, 0.8 ns after a
falling clock edge, where the DAC switches change).

On the first 1.5 us of the tone at tt_1v20_25c the extracted core (1116
coupling capacitors) took 9.2 min and the schematic core 8.4 min, so the
extraction is not what doubled the tone's CPU time against the earlier
27 to 30 min.

With the split-tail comparator merged (CI run of 2026-12-21 on a clean clone,
commit 3c173be), the tone gave -0.145 dB and 1.355 mW at tt_1v20_25c and
-0.109 dB at ss_1v08_125c, and stopped at 11.43 us at ss_1v08_m40c (node clk_b)
and at 9.45 us at ff_1v32_m40c (node inn). A copy of each stopped deck with a
charge tolerance of 1e-16 was started and ended after 20 min of CPU to free the
cores for the start-up runs, so its effect is unknown. The stops stay on the
pending list.

The same CI run's startup deck stopped with "timestep too small" at 0.406 us
at ff_1v32_m40c (node ibias), during the supply ramp, with the default maximum
step of 3.9 ns. On copies of that deck at ff_1v32_m40c a 0.5 ns maximum step ran
past the stop (ended after 11 min of CPU, unfinished), gear with KLU and a
0.5 ns maximum step ran through in about 12 min of wall time on a loaded machine
(settled in 2.29 us), and a 2 ns maximum step ran through in about 3 min. The
deck keeps 2 ns: ``signoff sim signoff/cacfilteradc.toml startup`` then settles
in 2.72, 3.52, 3.45 and 2.27 us at tt_1v20_25c, ss_1v08_125c, ss_1v08_m40c and
ff_1v32_m40c (2026-12-21).

The tone decks of ``signoff sim signoff/cacfilteradc.toml tone`` at
ss_1v08_m40c and ff_1v32_m40c (commit d0af4d6, extracted core, 2026-12-21)
were copied and changed one setting at a time, eight to ten runs side by side
on 8 cores:

- unchanged, ff_1v32_m40c stopped at 9.455 us (node inn), the instant of the
  CI run, after 49.5 min of CPU, so a stop repeats exactly on the same netlist
  and settings;
- a 0.25 ns maximum step ran through at ff_1v32_m40c (-0.243 dB, 74 min of
  CPU) and stopped at 8.832 us at ss_1v08_m40c (node clk_b);
- a relative tolerance of 1e-4 ran 100 min of CPU at both corners without a
  stop and was ended unfinished to free the cores for CI;
- a transient tolerance of 1 in place of 7 ran 48 min of CPU at both corners
  without a stop and was ended for the same reason;
- a charge tolerance of 1e-16 ran 130 min of CPU at both corners without a
  stop and was ended unfinished.

ngspice in batch mode prints nothing while a transient runs, so the loop time
that the ended runs reached is not known. The relative and charge tolerances
ran longer than a whole tone with the kept settings (about an hour) and had not
finished, so a tone with either needs more than the bench's 120 min time-out.
The transient tolerance was ended before its cost could be told. None of them
is kept, and a run that finishes would only show that one netlist runs
through.

On the same netlist with the kept settings (``make review-step`` and ``make
review-f0``, tt_1v20_25c, extracted core, 2026-12-21) both step runs ran
through, as did the three f0 runs at 3 MHz and the one at 1.4 MHz with 2 kOhm.
The 1.4 MHz f0 runs with 0.5 and 1 kOhm stopped at 1.99 and 6.24 us (node
inn), so the f0 runs no longer all run through (pending list, f0_transistor).

The tone run is also slow. On the first 1.5 us of the tone at tt_1v20_25c
(operating point included, four runs side by side, 2026-12-20) the kept
settings took 556 s of CPU, a 1 ns maximum step 517 s, a transient tolerance of
20 in place of 7 458 s, and the earlier comparator 488 s. The run keeps about
four time points a nanosecond, almost all of them at the clock edges, where the
comparators, the encoder and the DAC drivers switch, so the maximum step is not
what sets the CPU time. A whole tone takes about an hour of one core at every
corner, and the f0 runs (7 us) took 41.7 min each, four side by side.

The first step deck ran both signs in one ngspice session: its file name
``step_$sign.txt`` was read as the variable ``sign.txt`` and nothing was
written, and after ``alterparam input_dc=-20u`` and ``reset`` the second run
gave the first run's means to every digit. The deck now runs one sign, and
``make review-step`` gives the two signs as two runs.

Encoder co-simulation
---------------------

The whole-loop tone carries the encoder as its RTL (rtl/encoder.sv), run by
Icarus inside ngspice through d_cosim between kit cells, at ss_1v08_125c,
ss_1v08_m40c and ff_1v32_m40c. At tt_1v20_25c it keeps the synthesized gate
netlist, so that gain_typical and power count every transistor of the chip. The
gate netlist has about 560 PSP devices, nearly half of the loop, and the floating
stack nodes of its flip-flops are one of the two places where the whole-loop
transient diverged (Benches). With it the tone stopped at ss_1v08_m40c (11.43 us)
and ff_1v32_m40c (9.45 us) and took about an hour of one core a corner. With the RTL the tone
ran through at all three extreme corners (table below).

The co-simulation view (spice/encoder_cosim.spice) has the gate netlist's
subcircuit name and ports, so a deck picks the view by the file it includes, and
the top level includes neither. Each input net first drives kit cells without
stacked devices whose pin capacitance in the typical Liberty matches the load
that the synthesized netlist puts on that net. A one-threshold adc_bridge at
vddd/2 (10 ps) reads the nets, so no input of the RTL is ever unknown.
rtl/encoder_cosim.sv wraps the encoder with one input and one output vector,
which d_cosim maps MSB first, and gives park inverted. dac_bridge (50 ps ramps)
drives a buf_1 for each therm, up and dn output and an inv_1 for each park
output, so the drivers see a kit cell's edge. Icarus holds the registers unknown
until the reset branch runs, and d_cosim passes an unknown on at half the supply.
The wrapper therefore sends an unknown out as 0, which for the inverted park
means parked, and the all-zero state that d_cosim starts with also means parked.
Icarus starts every input at 0 and gives no edge for an input that stays 0, so
with the RTL the tone's rst_n starts high and is low from 2.1 to 20 ns, before
the first falling clock edge at 31.25 ns. The view sets ``xtrtol=7`` and
``noopalter``. d_cosim allows one instance in an ngspice session and no
operating point ahead of the transient, so the tone finds its operating point
inside the ``tran`` (``optran`` ahead of it only sets the method), and the bit
check below shows the RTL answering at every edge.

.. list-table::
   :header-rows: 1

   * - net
     - synthesized load (fF)
     - cells in the view
     - view load (fF)
   * - clk
     - 2.87
     - inv_1
     - 2.87
   * - rst_n
     - 76.3
     - inv_16, inv_8, inv_4
     - 77.2
   * - therm_raw_0
     - 11.5
     - inv_2, two inv_1
     - 11.4
   * - therm_raw_1
     - 11.0
     - inv_4
     - 11.2
   * - therm_raw_2
     - 2.87
     - inv_1
     - 2.87
   * - therm_raw_3 to 5
     - 9.9 to 10.1
     - inv_2, inv_1, dlygate4sd1_1
     - 10.0

A flip-flop's D pin (1.42 fF) is matched by the input of dlygate4sd1_1, the same
pair of 0.42 um devices. A pytest test holds the view's loads within 3 % of the
synthesized netlist's.

.. list-table::
   :header-rows: 1

   * - deck
     - encoder view
   * - tone
     - RTL at ss_1v08_125c, ss_1v08_m40c and ff_1v32_m40c, gate netlist at
       tt_1v20_25c; ``--at encoder_gates=1`` forces the gate netlist and
       ``--at encoder_gates=0`` the RTL at any corner
   * - step, f0
     - gate netlist, in reset from the operating point
   * - startup
     - gate netlist, in reset through the supply ramp
   * - encoder_delay (the tone's delay run alone)
     - gate netlist, and the view's bridges and output cells

Clock-to-output delay
~~~~~~~~~~~~~~~~~~~~~

The kit has no Liberty at 1.08 V and -40 C, so d_cosim's delay comes from a
short transistor run inside the tone bench at the same corner. The synthesized
netlist is clocked through the top level's inverters and clock buffers, with
1.05 pF on the comparator clock buffer for the six comparators' clock pins (170
to 177 fF each, from the charge over a clock edge at tt_1v20_25c), and each up,
dn and park drives two dac_driver instances, as in the loop. A sequence of six
thermometer codes makes every control of every cell rise twice and fall twice.
The same deck holds the view's own path from its clock pin to a control without
the RTL (adc_bridge, dac_bridge, buf_1 or inv_1 with two drivers on it), clocked
by the same clk_enc. d_cosim's delay is the mean over up, dn and park, rising and
falling, of the gate netlist's delay from the falling edge of clk_enc to the
control less that of the view's own path. One delay serves all outputs, so in
the RTL view park switches up to the spread below earlier, relative to up and dn,
than in the gate netlist. Figures (``signoff sim signoff/cacfilteradc.toml
encoder_delay``, 2026-12-21, schematic drivers, 109 to 132 s of CPU each):

.. list-table::
   :header-rows: 1

   * - corner
     - clk to up, rise / fall (ps)
     - clk to dn, rise / fall (ps)
     - clk to park, rise / fall (ps)
     - view path, buf_1 / inv_1 (ps)
     - d_cosim delay (ps)
     - spread (ps)
   * - tt_1v20_25c
     - 422.3 / 409.6
     - 422.3 / 409.2
     - 441.4 / 444.7
     - 121.7 / 89.9
     - 313.8
     - 73.4
   * - ss_1v08_125c
     - 651.9 / 637.3
     - 652.6 / 636.4
     - 685.1 / 690.4
     - 163.7 / 113.2
     - 512.1
     - 115.3
   * - ss_1v08_m40c
     - 677.6 / 661.4
     - 678.4 / 660.8
     - 709.1 / 716.7
     - 159.9 / 110.0
     - 540.7
     - 114.8
   * - ff_1v32_m40c
     - 275.6 / 269.6
     - 275.8 / 269.1
     - 289.7 / 291.4
     - 97.9 / 76.9
     - 187.7
     - 46.7

The view path is given as the mean of its rising and falling delay.

Settling and the bit check
~~~~~~~~~~~~~~~~~~~~~~~~~~

The tone finds its operating point by a pseudo-transient of 5 ns steps over
10 us, which leaves the bias lines, vcm and the DAC gate lines settled, and opens
its window 1 us (32 clocks) after the start of the transient, so the record is
11 us. The bench compares the mean over the microsecond before the window with
the mean over the same microsecond one tone period later, for the common modes
of v1, v2 and x and for the DAC gate lines vbp and vbn, since a loop in its
periodic steady state repeats itself
after one tone period. It prints each difference and the largest
(settle_drift_mv), and fails without a gain figure when one exceeds 1 mV.

At every falling clock edge after reset the bench compares therm, 7.8 ns after
the edge, with therm_raw 0.5 ns before it, bit by bit, and up, dn and park of
each cell with the rule (up at 4 + k ones or more, dn at 2 - k or fewer, parked
otherwise). A level between 30 and 70 % of the supply counts as a mismatch. It
also counts the samples before the first falling edge in which a cell is not
parked within 10 % of the rails. It prints checked_edges, bit_mismatches and
unparked_samples and fails on any mismatch or unparked sample. Tests with a
planted swap of two thermometer bits and a reversed cell vector keep the check
failing.

Results
~~~~~~~

The CI run of commit 638c0ce (``.ci/run`` on a clean clone, 2026-12-21, extracted
DAC core, 10 us pseudo-transient and the window from 1 to 11 us) ran the tone
through at all four corners. CPU is the tone bench's own figure, the tone plus
the delay run:

.. list-table::
   :header-rows: 1

   * - corner
     - encoder
     - gain_err_db
     - power_mw
     - settle_drift_mv
     - checked_edges, mismatches
     - CPU (s)
   * - tt_1v20_25c
     - gate netlist
     - -0.1445
     - 1.3545
     - 0.129
     - 351, 0
     - 3031
   * - ss_1v08_125c
     - RTL
     - -0.0603
     - 1.1595
     - 0.299
     - 351, 0
     - 1551 + 121
   * - ss_1v08_m40c
     - RTL
     - +0.0579
     - 1.0830
     - 0.118
     - 351, 0
     - 1640 + 137
   * - ff_1v32_m40c
     - RTL
     - -0.2422
     - 1.5700
     - 0.112
     - 351, 0
     - 1905 + 136

No cell was unparked before the first falling edge. Against the runs with the
window from 6 to 16 us below, the gain moved by at most 0.009 dB (tt_1v20_25c)
and the power by at most 1 uW.

With the window from 6 to 16 us and the 1 us pseudo-transient (``signoff sim
signoff/cacfilteradc.toml tone --corner X``, commits ad7af91 and eea3df0, which
differ in comments only, 2026-12-21, extracted DAC core) the tone also ran
through at all four corners:

.. list-table::
   :header-rows: 1

   * - corner
     - encoder
     - gain_err_db
     - power_mw
     - settle_drift_mv
     - checked_edges, mismatches
     - CPU (s)
   * - tt_1v20_25c
     - gate netlist
     - -0.1535
     - 1.3551
     - 0.155
     - 511, 0
     - 4313
   * - ss_1v08_125c
     - RTL
     - -0.0613
     - 1.1594
     - 0.177
     - 511, 0
     - 2262 + 124
   * - ss_1v08_m40c
     - RTL
     - +0.0603
     - 1.0832
     - 0.320
     - 511, 0
     - 2435 + 124
   * - ff_1v32_m40c
     - RTL
     - -0.2415
     - 1.5706
     - 0.072
     - 511, 0
     - 2708 + 132
   * - tt_1v20_25c, ``--at encoder_gates=0``
     - RTL
     - -0.1446
     - 1.3419
     - 0.152
     - 511, 0
     - 2322 + 136

No cell was unparked before the first falling edge in any run. At tt_1v20_25c
the RTL gives the gate netlist's gain within 0.009 dB and 13 uW less power, the
encoder's own switching, which the RTL view leaves out.

Attempts
~~~~~~~~

- The delay deck with a 20 ps maximum step stopped with "timestep too small" at
  93.75 ns, on a falling edge of the clock source (node vssd#branch,
  tt_1v20_25c). A deck of the gate netlist alone stopped at the same instant,
  while another copy without the view's XSPICE devices ran through, so the
  XSPICE devices are not needed for the stop. 100 and 200 ps ran through and
  agree within 1 ps, and the deck keeps 200 ps (109 to 132 s of CPU).
- With the default relative tolerance the gate netlist's delays moved by 10 to
  25 ps with the deck's content (up falling 395.1 ps without the view's path and
  416.8 ps with it, tt_1v20_25c). With 1e-4 the two decks agree within 1 ps
  (408.9 and 409.7 ps), and the deck keeps 1e-4.
- A 0.3 us RTL tone deck at ss_1v08_m40c showed the outputs unknown from the
  first evaluation, 0.54 ns after the start, to the reset: dac_bridge drove the
  park inverters' inputs at half the supply and park sagged from 1.08 to 0.94 V
  in about 2 ns. The wrapper now sends an unknown out as 0. The view alone with
  ideal sources at tt_1v20_25c then kept park at 1.2 V up to the first edge,
  and no tone run above has an unparked sample.
- With the window at 2 us (commit 0d6c61f, a 12 us record) the bench failed
  its settling limit at every corner: vbn moved -4.56 mV at tt_1v20_25c, x's
  common mode -66.4 mV at ss_1v08_125c and -46.9 mV at ss_1v08_m40c, vbp
  1.54 mV at ff_1v32_m40c. The gain from that window was -0.1450, -0.1088,
  +0.0824 and -0.2414 dB, so the unsettled start moved it by up to 0.048 dB
  (ss_1v08_125c). In the means over 0.5 us of those runs, x's common mode at
  ss_1v08_125c fell to 575.8 mV at 2.5 to 3 us and came back within 0.3 mV of
  its final 587.2 mV after 5 us, and vbn fell from 548.5 to 539.7 mV. The
  window then opened at 6 us, which costs about 200 s of CPU a microsecond at
  tt_1v20_25c and 106 to 146 s with the RTL.
- A pseudo-transient of 10 us in place of 1 us, on copies of the 16 us decks
  cut to 8 us (ss_1v08_125c and ss_1v08_m40c, 10 ns steps), left every common
  mode and both gate lines within 0.5 mV of their final level from the start
  of the transient, and v1 followed the tone from its first microsecond. The
  same pseudo-transient with 10 ns steps stopped at its first step ("timestep
  too small", initial timepoint) at tt_1v20_25c and ff_1v32_m40c, and with
  5 ns steps it converged there in 83 and 45 s of CPU. With 5 ns steps over
  10 us and 11 us records at ss_1v08_125c, ss_1v08_m40c and ff_1v32_m40c, the
  window from 1 to 11 us gave settle_drift_mv of 0.299, 0.118 and 0.112 and
  the gain of the 6 us window within 0.003 dB (-0.0603, +0.0579 and
  -0.2422 dB), in 1478, 1543 and 1704 s of CPU. The bench keeps this: the
  pseudo-transient of 5 ns steps over 10 us and the window from 32 clocks.
- 1 kOhm across C2 and C3 through the pseudo-transient, released from 20 to
  70 ns (a copy of the ss_1v08_125c deck), left the OTA outputs at the upper rail
  and vbn at 0.173 V (0.159 V without it) at the operating point, so the railed start
  is the common-mode and bias state that the pseudo-transient finds, not
  integrator drift. The run was ended after the operating point.
- The gate-level tone at ss_1v08_125c with the 16 us record (``--at
  encoder_gates=1``, commit eea3df0) stopped with "timestep too small" at
  2.148 us (node clk_b, 7 ns after a rising clock edge) after 629 s of CPU,
  where the earlier 12 us gate-level runs at that corner ran through (Benches).
