# Design failures

Each entry names what failed, why, and what was done. Figures are from schematic simulations with
the kit's models at the corner named, made while designing with the project's benches (by
`signoff sim` or the same decks run by hand), not by CI. The present figures are in the README.

## Open-loop gain short of 66 dB at the bottom of the range

With plain NMOS cascodes the loop-break bench gave 47.9 dB at ff_hot with OUT = 0.10 V (50.4 dB at
ss_hot, 55.2 dB at tt), against the 66 dB of the `dc_gain` row. Stage 1 gave about 42.5 dB and stage 2
only 5 to 12 dB at OUT = 0.10 V. The NMOS side of the folded cascode limited stage 1 to about
170 kOhm, because the folding node sat near 0.18 V and O1 (the stage-2 gate) near 0.3 to 0.35 V,
which left the sink and its cascode about 0.17 V each. The kit's lv NMOS reaches a gm/gds of only 13 to 20 there, and the
cascode was at the edge of saturation at ff_hot (`margin_bottom_mv` of 10 mV).

Attempts, each at all four corners unless noted:

1. Sinks from 50 to 200 um at L = 1 to 2 um, cascodes from 15 to 60 um at L = 0.5 to 1 um, and O1
   raised to 0.40 to 0.70 V with a stand-in stage 2. Stage 1 gave 40 to 46 dB.
2. Stage-2 NMOS from 40 um at L = 0.13 um to 144 um at L = 0.3 um, with Rz and Cc as drawn. The
   worst loop gain moved from 47.9 dB to between 46.6 and 50.1 dB at ff_hot (tt and ff_hot run).
3. Regulated folding cascodes. Each NMOS cascode gate is driven by a small booster (a PMOS pair
   with a mirror load, gain 11 to 15) that holds its folding node at a reference made by a replica
   sink and follower. The NMOS side rises from about 170 kOhm to 1.1 to 2.8 MOhm, and the least loop
   gain is 67.0 dB (ss_hot, OUT = 0.10 V). The boosters cost 90 to 107 uA and 2 to 10 degrees of
   phase margin (59.0 degrees worst, ff_hot at OUT = 0.40 V), and add about 11 nA in power-down.

The third attempt meets the row and is the design now. After the reference change below, the least
gain is 68.2 dB (ss_hot) and the least phase margin 56.0 degrees (ff_hot), so the capacitance of the
folding nodes and cascode gates must be kept small when the core is drawn.

## Booster reference tied to a resistor

The booster reference REF was first made by a follower on VCASN, and VCASN is set by an rppd in
kd_bias. At ff, 1.32 V, 85 C with wcs resistors the reference rose by 83 mV, the booster lifted the
folding node to 0.27 V, and the loop gain at OUT = 0.10 V fell to 56.4 dB. This crossing lies outside
the four lock corners, so the sign-off did not see it. REF now comes from transistors alone: a short
dense NMOS diode fed by one VBP unit drives a long wide follower over a sink unit, which puts REF one
sink saturation voltage plus about 40 mV up at every corner. The crossing now gives 70.7 dB, and the
cascodes were widened to 45 um and the booster loads lengthened to 2 um for headroom and gain. The cost
is phase margin, 56.0 degrees at ff_hot (59.0 before).

## Sink unit too narrow for the bottom window

With the first VBN unit (5 um per 10 uA at L = 1 um) the sinks ran at gm/Id 12.3, and their
saturation voltage did not fit under the folding node at ff_hot. The unit was widened to 15 um per
10 uA and the VCASN unit to 12 um per 10 uA at L = 0.5 um, and kd_bias was resized to follow.

## Wide fingers give wrong device currents

A 40 um single-finger PMOS showed a threshold of 0.58 V against 0.40 V for the same device in 4 um
fingers, and a 50 um single-finger sink carried 179 uA against 96 uA in 5 um fingers. Every device is
now split into fingers of 2.5 to 6 um, and each mirrored device uses the finger width of its
reference (5 um for VBN devices, 3 um for VCASN, 4 um for VBP and VCASP, 2.5 um for VBP2).

## Mirror gate parked at VDD leaked 0.9 uA

With stage 1's mirror gate parked at VDD as first planned, the INN-side NMOS cascode leaked about
0.9 uA from that node into the still-biased sink at ff, 1.32 V, 85 C. The gate is now parked at VSS
through an NMOS switch, so the mirror devices conduct into cascodes that are off with no drain
voltage across them. Stage 1 then draws 31 nA in power-down.

## Phase margin of 41 degrees with a small nulling resistor

With Rz near 1/gm2 (about 380 Ohm) the phase margin was 41 degrees at tt, because the output pole of
stage 2 into the switch and 2 pF lies close to the crossover. Rz was raised to about 1.6 kOhm, which
places its zero near the crossover. The worst phase margin is now 61.5 degrees (ff_hot) and the
worst settling time 28.8 ns (ss_hot).

## Settling measurement passed a stuck output

While the benches were brought up on a stand-in stage 1 of the wrong polarity, the sample sat at
VDD and the settling measurement reported 0 ns for every step, because a node that never moves never
leaves its band. The measurement now requires the sample to move by the source step within a
quarter of it, and the wake measurement requires the sample to end within 10 % of the source. Both
cases have tests.

## Whole-circuit operating point failed at ss_cold

The top bench, with kd_top and kd_seq as kit cells, stopped at ss_cold because the operating point
did not converge ("timestep too small" after gmin and source stepping), so no figure came out. The
bench now ramps VDD and DVDD from zero over the first 10 ns while RST_N is low, so the operating point
is the trivial one and the bias start-up runs as on a real power-up. The bench then gives its figures
at every corner.

## Whole-circuit testbenches over the time budget

A testbench that runs kd_seq as kit cells costs about 0.2 s of CPU at tt, and up to 0.4 s at ss_cold,
for every nanosecond simulated. Each edge of the 100 MHz clock takes about a hundred time points of
some 15 ps, and most of the devices evaluated at each point are the logic's, so a larger time step or a
slower clock edge at the source saves nothing (a 2 ns step on the whole top testbench and a 0.3 ns
clock edge on its first 200 ns, both at tt). With
`signoff sim` on the schematic at ss_cold, on a machine that ran 10 to 13 other simulations on its 8
cores, the wake testbench with its two 600 ns runs took 500 s and a 990 ns draft of the testbench with
PD_REQ raised mid-track took 330 s, against 6 minutes a testbench at one corner.

The stimulus was shortened and the checks kept. The whole-circuit rows run in two testbenches at once
(`top` with the step up, `top_pd` with the step down and PD_REQ raised mid-track), with 200 ns reference
tracks, the sample preset to the level of a previous row, and the first row 10 ns after RDY. Every held
sample is still read 155 ns after TRK falls. The wake testbench runs one direction each in `wake` and
`wake_rise`, each run ending 300 ns after the release, and the power-down testbench averages ten clock
periods at each level (600 ns in all). In `signoff run signoff/kudzu.toml --only faults -j 3`, whose clean
pass runs the whole spec group, `top_pd` still took 350 s at ss_cold.

The rest was the linear solver. At ss_cold the default sparse solver spent 121 s of a 348 s run of the
`top_pd` deck factoring the matrix (13 s at tt, for the same number of iterations). KLU takes 7 s there, and the run
gives the same time points, iterations and figures, so the whole-circuit, wake and power-down
testbenches select it. It is not set for the whole project, because .noise is kept on the default
solver. Times on the schematic with KLU, with other work on the machine:

| testbench | simulated | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| top | 840 ns | 138 s | 152 s | 150 s | 134 s |
| top_pd | 905 ns | 118 s | 135 s | 123 s | 138 s |
| wake | 342 ns | 61 s | 67 s | 66 s | 58 s |
| wake_rise | 342 ns | 49 s | 60 s | 48 s | 47 s |
| pd (85 C) | 600 ns | 65 s | 65 s | 57 s | 52 s |

These come from the clean pass of `signoff run signoff/kudzu.toml --only faults -j 3`, which ran the
whole spec group in 718 s. Single `signoff sim` runs of `top` and `top_pd` at ss_cold took 182 s and
203 s while the machine was busier, so the times can move by half with the load.

## Phase margin of 55.8 degrees left nothing for the drawn core

With Cc at 1.44 pF the loop bench gave 55.8 degrees at ff_hot with OUT = 0.40 V (63.2 at tt), which
meets the 55 degrees of the `phase_margin` row on the schematic but leaves no room for the
capacitance that the drawn core adds on F1, F2, CG1, CG2, G and O1. A non-dominant pole near 1 GHz
loses about 0.5 degrees for every 10 % of capacitance added on its node, so the schematic must keep
60 degrees at every lock corner and crossing. The least crossover was 64.2 MHz (ss_hot), 60 % above
the 40 MHz row, so the margin was bought with Cc. Rz was kept, because the zero
1/(2 pi Cc (Rz - 1/gm2)) then moves with the crossover, which also scales as 1/Cc.

Attempts, with the loop bench on the schematic at the four lock corners and the six crossings of
`doc/crossings.md` (the same decks run by hand while designing):

1. Cc of 1.70 pF (33.7 um square, 18 % up). The least phase margin is 62.8 degrees (ff_hot, OUT =
   0.40 V) and 61.5 degrees at the crossing ff, 1.32 V, 85 C with wcs passives. The least crossover is
   59.2 MHz (ss_hot), and the settling time at ss_hot grows from 23.0 to 31.8 ns.
2. Cc of 1.70 pF with Rz of 7 um (about 1.8 kOhm). The zero moves below the crossover and lifts the
   crossover to 68 MHz at ss_hot and 123 MHz at ss_cold, and the phase margin at ss_cold falls to
   62.3 degrees. Rz of 5.5 um gives 61.9 degrees at ff_hot. Rz stays at 6 um.
3. Cc of 1.79 pF (34.5 um square, 24 % up). The least phase margin is 64.7 degrees at the lock
   corners (ff_hot, OUT = 0.40 V) and 62.8 degrees at the crossings (ff, 1.32 V, 85 C, wcs). The
   least crossover is 57.9 MHz (ss_hot) and the settling time at ss_hot is 33.9 ns.

The third attempt is the design now. The settling time rises faster than the crossover falls,
because the larger phase margin makes the recovery of the 0.40 to 0.10 V step overdamped, with a
tail that crosses the 0.1 mV band late. It stays inside the 35 ns of the budget at every lock corner.

## Bottom headroom window short of 30 mV at ff_hot

The project row `headroom_bottom` holds the least saturation margin of stage 1's sinks, cascodes and
upper composite devices at OUT = 0.10 V to 30 mV. It read 12.1 mV at ff_hot, set by the folding
cascode under O1 (XCN1), while the sinks kept 43 to 45 mV at every lock corner. The window is O1 at
ff_hot (the stage-2 gate, lowest at the fast corner) less the saturation voltages of sink and cascode,
and it is about 60 mV short of two 30 mV margins at ff_hot.

Attempts (loop bench, schematic, lock corners):

1. Sink unit widened from 5 to 15 um per 10 uA (see "Sink unit too narrow for the bottom window").
2. Folding cascodes widened to 45 um with the booster reference on transistors alone (see "Booster
   reference tied to a resistor"), 12.1 mV at ff_hot.
3. The reference follower XRFC narrowed from 35 to 25 um, which lowers REF, and with it both folding
   nodes, by about 13 mV. The sinks give up margin to the cascode under O1. The window now reads
   25.9 mV at ff_hot (XCN1) and 30.1 mV at ss_hot (the sinks), and the least gain rises from 68.2 to
   68.6 dB (ss_hot). A narrower follower only moves the shortfall to the sinks at ss_hot, so REF alone
   can balance the window at about 28 mV and no higher.

The row stays pending. Closing it needs O1 higher at ff_hot or a lower saturation voltage of the
cascode under O1, both of which change the core or the stage-2 gain at OUT = 0.10 V.

The same cascode reads 8, 0, -6 and -12 mV at OUT = 0.175, 0.25, 0.325 and 0.40 V at ff_hot, because O1
falls as OUT rises. The booster holds its folding node, and the loop bench shows that it costs no
row there: the gain is 82.8 dB or more and the phase margin 64.2 degrees or more at those levels at
ff_hot, and the gain under mismatch is held by the row `dc_gain_mismatch`.

## Top headroom window short of 30 mV at ss_cold

The project row `headroom_top` holds the least saturation margin of the tail and the upper composite
devices at OUT = 0.40 V to 30 mV. The tail reads 20.1 mV at ss_cold, because the tail node sits at
0.40 V plus the composite's source-gate voltage, and 1.08 V leaves the tail little more than its
saturation voltage. The loss costs no locked row (dc_gain 79.7 dB at ss_cold, 88.2 dB at
OUT = 0.40 V). Every size that sets this window is in kd_core, which is frozen while it is drawn, so
attempts 2 and 3 were run on a copy of the loop deck at ss_cold and ff_hot, with the present Cc and
REF, and were not committed.

1. Tail at an inversion coefficient near 7 (40 um, 10 fingers, L = 0.5 um) and composites of
   120 um at L = 0.2 um, the first cut: 20.1 mV.
2. Tail widened to 60 um in 15 fingers. The tail mirrors VBP, so it carries 1.5 times the current,
   the composite's source-gate voltage grows, and the margin falls to 3.5 mV at ss_cold. The tail's
   saturation voltage is set by the VBP diode in kd_bias, which biases the boosters and REF as well.
3. Composites lengthened to L = 0.3 um at 180 um (36 fingers), whose threshold is lower in this kit.
   The margin rises to 42 mV at ss_cold, but the crossover falls to 46.6 MHz and the phase margin to
   57.6 degrees at ff_hot, against the 50 MHz and 60 degrees of the budget.

The row stays pending. A composite length between 0.2 and 0.3 um, with Cc lowered to give back the
crossover, is the change to try when the core may change again.

## Gain under mismatch short of 66 dB at ss with bcs passives

The crossing ss, 1.08 V, 85 C with res and cap bcs (`make crossings`, schematic) gave a loop gain of
66.7 dB at OUT = 0.10 V, and 3 of the 30 mismatch samples of `dc_gain_mismatch` fell under 66 dB
(65.7 dB least). The lock corner ss_hot, with wcs passives, gave 68.6 dB. VCASP is set by an rppd in
kd_bias, so the drop that it leaves across the mirror devices of stage 1 follows the sheet
resistance, while their saturation voltage follows the transistors. With bcs resistors at ss the
mirror devices ran 13 to 23 mV out of saturation, and the PMOS side of stage 1 lost output
resistance. XRCP was lengthened from 12.8 to 16.5 um (6.7 to 8.6 kOhm), which leaves the mirror
devices 0.26 V. The mirror devices then keep 20 mV or more at that crossing, and the gain there rises
to 68.7 dB. The cost falls on the cascode on the diode side of the mirror (XCP2), which runs further
into triode at ff_hot (-92 mV against -36 mV before) and takes 0.5 degrees of phase margin (64.2
degrees at ff_hot). The systematic offset at ff_hot moves from -0.35 to -0.42 mV (offset bench,
nominal). A VCASP that tracks the PMOS saturation voltage, made from transistors as REF is, would
remove the trade.

## Booster loops crossed over close to the folding pole

Each booster loop should cross over well above the main loop's crossover and below the folding pole.
The booster loop on the O1 side was first broken at its output (the cascode gate) with the same double
injection as the loop bench, in a copy of the loop deck with the main loop closed, at ff_hot and
ss_hot on the schematic. It crossed over at 186 to 198 MHz, two to three times the main crossover at
the same corner and level, with a loop gain of 22 to 24 dB and a phase margin of only 39 to 42 degrees.
The folding pole that the booster sees therefore lies near its own crossover, not above it. Halving the
booster input pair (8 um in 2 fingers) gives the booster loop 47 to 50 degrees at 169 to 178 MHz, but
takes 1.5 degrees from the main loop at ff_hot (62.7 degrees), because the booster's doublet moves
toward the main crossover. The sizes were kept.

The `boost_loop` testbench now measures both booster loops. It breaks one loop at a time between
kd_boost's output and kd_core's cascode gate, with the other booster loop and the main loop closed, at
OUT = 0.10, 0.25 and 0.40 V. The worst phase margin is printed as `boost_pm_deg` and held by the
project row `booster_phase_margin` (45 degrees). The testbench also breaks the main loop at each level
and prints the least ratio of a booster crossover to the main crossover at the same level
(`boost_ugb_ratio`), which no row holds. The figures below come from
`signoff sim signoff/kudzu.toml boost_loop --corner CORNER` with kd_core extracted and kd_boost as its
schematic. Each range covers both loops at the three levels.

| corner | loop gain (dB) | crossover (MHz) | phase margin (deg) | worst loop and level | least crossover ratio |
|---|---|---|---|---|---|
| tt | 23.9 to 24.6 | 204 to 212 | 29.4 to 35.9 | CG2, 0.25 V | 1.96 |
| ss_cold | 23.2 to 23.4 | 228 to 242 | 28.1 to 35.5 | CG2, 0.25 V | 1.72 |
| ss_hot | 22.2 to 22.9 | 174 to 182 | 32.7 to 38.5 | CG2, 0.25 V | 1.88 |
| ff_hot | 23.5 to 24.7 | 185 to 203 | 33.1 to 40.1 | CG2, 0.25 V | 1.89 |

These figures are from before the compensation below, when the row missed at every lock corner. With kd_core as its schematic (`--schematic`)
the same testbench gives 186.6 to 198.3 MHz and 39.2 to 42.3 degrees on the O1 side at 0.10 and 0.40 V
at ss_hot and ff_hot, the figures of the first hand run, and 36.8 degrees (ss_hot) and 36.6 degrees
(ff_hot) at worst. The drawn core therefore costs the booster loops 2 to 4 degrees and 9 to 18 MHz of
crossover, which fits the capacitance that the layout adds on the folding nodes and cascode gates.
The loop on the mirror side (CG2) keeps 1 to 5 degrees less than the O1 side at the same corner and
level, and the middle of the range is the worst level at every corner. The booster crossover is 2.0
to 3.2 times the main crossover at 0.10 V but only 1.7 to 2.1 times at 0.25 and 0.40 V, where the
main loop crosses over at 92 to 135 MHz. The main loop keeps 64.5 degrees or more (ff_hot, 0.40 V) in
the same runs, so its phase margin includes both booster loops as they are.

Second attempt, kept: a 96 fF cap_cmim (8 by 8 um) from each cascode gate to VSS in kd_boost, which
lowers each booster's crossover below its two non-dominant poles (the folding node and its own mirror
node, both near 0.4 to 0.5 GHz). With kd_core extracted (`signoff sim signoff/kudzu.toml boost_loop
--corner CORNER --samples 0`), the worst booster phase margin is 49.3 degrees at tt, 51.7 at ss_cold,
53.5 at ss_hot and 47.4 at ff_hot, with crossovers of 110 to 150 MHz. The cost falls on the main loop
at the fast corner: its phase margin at ff_hot goes from 64.5 to 60.7 degrees (loop bench, extracted
core), because the booster crossover now lies only 1.2 to 1.3 times above the main crossover at OUT
= 0.40 V. Settling is unchanged within 0.4 ns (34.9 ns at ss_hot, 30.8 ns at ss_cold, 21.5 ns at
ff_hot), DC gain is unchanged, and the wake-up is 73.9 ns at ff_hot and 63.5 ns rising at ss_cold.

A smaller cap of 73.5 fF (7 by 7 um) was tried as a third point. It leaves the booster loops at
41.7 degrees (ff, 1.32 V, -40 C with bcs passives, a crossing), 44.4 at ff_hot and 45.2 at tt, and
gives the main loop no margin back where it is least (56.0 degrees at ff, 1.32 V, 85 C with wcs
passives, against 56.3 with 96 fF), so the 96 fF cap was kept. At that crossing the main loop's
margin is set by the wcs Miller capacitor and nulling resistor, not by the booster caps.

## Start-up error read as a missing unit at a crossing

At the crossing ss, 1.32 V, -40 C (`make crossings`, schematic) the start-up bench gave an error of
0.094 mV, and signoff took a figure that far under its 5 mV limit for one printed in the wrong unit,
so the row was not measured. The figure is right (OUT at 0.24991 V for 0.25 V), so the bench lists
`err_mv` in `as_printed` beside `i_startup_ua`. The row is met at every crossing.

## First drawing of the core failed DRC

The first GDS from `layout/kd_core.py` matched its schematic in LVS but failed the kit's DRC in
three groups. The PCells of each PMOS row left separate pSD pieces too close to one another, the gate
contact bars of short devices and the shortest Metal2 tracks were under the minimum area, and the two
rows of the mirror each had their own ntap1 columns, whose NBL pieces came closer than the 1.5 um
that the kit allows. The script now draws one pSD over each PMOS row, extends every gate bar and
Metal2 track to at least the minimum area about its middle, and shares one ntap1 column between both
mirror rows. The core then passes DRC with no error (`signoff run signoff/kudzu_core.toml --only drc`).

## Extracted wiring of the core over its wire-load budget

The schematic carried 5 fF on each of F1, F2, CG1, CG2 and the mirror gate G. The drawn core gives
43.8 and 45.5 fF on F1 and F2, 7.0 fF on CG1 and CG2 and 20.5 fF on G (`make wiring`, capacitance
extracted by `signoff extract`, coupling included). Most of it is the coupling of the PCells' own
source and drain strips to the gates and strips beside them, for example F1 to VSS 12.8 fF, F1 to XP
12.0 fF and F1 to VBN 7.0 fF, which no routing removes at the frozen finger counts. Two routing
changes were tried against the phase margin with the core extracted. Lifting VBP over the pair's well
coupled it to INN and cost 0.4 degrees of phase margin, so it was taken back. Contacting each gate bar once
in its middle trimmed CG1 and CG2 by 1 fF for a cost of about 0.1 degrees, and was kept. The phase
margin is budgeted from the extracted loop-break instead, which the margin bought on the schematic
covers (60.7 degrees at ff_hot in CI, README).

## Model settling far faster than the transistors

The first model was a tanh-limited transconductor, an integrating node and one second pole, with its
ugb and pm fitted so that its loop with the transistor kd_sampler crossed over where the transistors'
loop did (79.0 MHz and 74.6 degrees at OUT = 0.10 V, tt, kd_core extracted). On the 0.10 to 0.40 V step
it settled in 11.5 and 11.9 ns against the transistors' 18.6 and 26.0 ns, 54 % short. The transistors
kick the column line by 58 mV (rising) and 38 mV (falling) through the 10 kOhm source while OUT slews,
and the line then rings back through the loop. The model had no path for that kick.

Attempts, each run by hand with the bench's own decks at tt:

1. A capacitance between the inputs (131 fF from the transistors' loop-break) gave kicks of about
   50 mV and settling near 26 ns, but the model's loop kept only 55 degrees of margin with its own pm
   at 88 degrees, so a pole-only model could not match the transistors' loop.
2. A zero for the nulling resistor, fitted to the amplifier's open-loop gain (44 MHz, with the
   transistors' gain crossing 180 MHz unloaded), placed ahead of the tanh limit. The loop matched, and
   the step gave 26.1 and 30.4 ns with the card at OUT = 0.25 V (t_err 17 %).
3. The same zero after the integrating node, where the nulling resistor acts in the circuit. The card
   at OUT = 0.10 V gave 26.8 and 33.0 ns (27 %), and at OUT = 0.25 V, the middle of the step, 23.0 and
   28.7 ns (10 %).

The third is the model now, with its card at OUT = 0.25 V. The slow part of its settling is a tail of
about 3.5 ns after the slew ends, near the zero's own time constant, where the transistors ring
instead. The bench prints both directions so that this stays in view.

## Model settling apart from the transistors on each direction

The model bench compared the worse direction of the model with the worse direction of the
transistors, so it could pass while each direction missed. With the card at OUT = 0.25 V the model
took 23.0 and 28.6 ns on the 0.10 to 0.40 V step and its reverse at tt against the transistors' 18.6
and 26.0 ns (up +24 %), and at ff_hot 16.0 and 22.8 ns against 21.5 and 20.2 ns, where the worse
direction was not even the same step. The transistors overshoot the rising step by 33 mV and ring
out within about 19 ns, while the model sags 9 mV below the final value after the slew and then
creeps up along the closed loop's slow pole near the nulling zero (3.6 ns).

Attempts, each run by hand with the bench's own decks and card at tt, kd_core extracted:

1. The second pole moved ahead of the integrating node, onto the transconductor's current. In the
   transistors the current into Cc (read across Rz) builds up over 2 ns and still flows at half its
   peak when VIN - OUT has fallen to 7 mV, which looks like a lag between the pair and Cc. The step
   was unchanged to 0.1 ns (23.0 and 28.6 ns), because every part of the model after the tanh is
   linear, so the order of the pole, the zero and the integrator does not matter.
2. The slew taken as the average slope of OUT from 20 to 80 % of the step instead of the peak over
   1 ns (51 and 78 V/us against 63 and 100 V/us). It gave 23.2 and 28.7 ns. A sweep of sr_rise from 45
   to 120 V/us moved the rising step only from 23.5 to 22.7 ns. The 20 mV steps at OUT = 0.25 and
   0.40 V settle in 9.8 and 9.6 ns on the transistors and in 12.6 and 11.5 ns on the model, so the
   miss is in the small-signal loop, not in the slew. fz and pm move both directions together
   (fz at 50 MHz gave +9 % and -4 %, pm at 100 deg +11 % and -3 %).
3. The zero and a second-pole pair (with a quality factor) fitted to the amplifier's open-loop gain
   from the double injection. The fit is steady from 1.5 to 3 times the crossover (zero 62 MHz, pair
   at 229 MHz with Q 0.64), but that card gave a loop with the kd_sampler crossing over at 80 MHz with
   84 deg against the transistors' 104.7 MHz and 66.4 deg, and the fit of ugb and pm from there
   diverged. A least-squares fit of the present model's loop to the transistors' loop from 0.1 to 2
   times the crossover, with ugb, pm and fz free, gave fz = 40.7 MHz and 25.5 and 31.8 ns (+37 % and
   +22 %), and with the pair's Q free as well it did not converge.

The model is unchanged. The bench now takes the error of each direction against the same direction
of the transistors and holds the worse in t_err_pct. With the model as it is, row model_agreement
misses at tt (up 23.5 %), ss_hot (up 25.7 %) and ff_hot (up 25.4 %), and is met at ss_cold (up
14.6 %). The falling step is within 13 % at every corner. The rising step needs a loop model that
matches the transistors' gain over the band around the zero and their ringing near 180 MHz, not
only the crossover and the margin.

A fourth attempt, also by hand at tt with the bench's decks and the tt card, tried two things. First,
the nulling zero was moved and ugb and pm refitted each time to the transistors' crossover and
margin. The step moved far: 23.1 and 28.8 ns with fz at 44 MHz, 19.6 and 24.1 ns at 52 MHz (+5 % and
-7 %), 15.9 and 20.6 ns at 60 MHz and 13.6 and 13.7 ns at 80 MHz. No block run points at 52 MHz. The
transistors' closed-loop response from VIN to OUT at 0.25 V, compared with the model's from 1 to
50 MHz, fits best with the lowest zero tried (rms error of the complex gain 0.026 at 40 MHz, 0.032 at
52 MHz), and taking fz from the step itself would fit the card to the figure that judges it. Second,
the output's current was limited by a tanh on each direction, because the class A stage sources only
its load current on a rising edge. With 200 to 350 uA the rising step moved by 0.1 ns or less. Neither
change was kept. Last, the zero was placed ahead of the current limit, so that its lead no longer
steps the output by the zero's time constant times the slew rate, gm was scaled with the output level
(0.73 at OUT = 0.10 V, from the transistors' crossover there), and the slew currents were raised until
the model's output slewed at the transistors' 63 and 100 V/us. With fz at 60 MHz that gave 19.8 and
22.1 ns (+6 % and -15 %), and at 66 MHz 17.6 and 19.4 ns, so the falling step, which ends where the
loop is slowest, then settles too fast. None of this was kept. The 20 mV steps show why one zero cannot serve both directions. The
transistors settle in 15.4 and 16.0 ns at 0.10 to 0.12 V, where the model with its 44 MHz zero gives
16.3 and 17.1 ns, and in 9.8 ns at 0.24 to 0.26 V, where the model needs a zero near 65 MHz (12.7 ns at
44 MHz, 10.3 ns at 60 MHz). The loop-break sees the same zero at every level (46, 44 and 45 MHz at 0.10,
0.25 and 0.40 V), so no block run gives such a level-dependent zero yet.

A fifth attempt fitted ugb, pm and fz to another block run, the transistors' closed-loop response
from the column source to OUT at 0.25 V (AC, 10 kOhm source, kd_sampler on OUT), by least squares up to
half the transistors' crossover, where the 0.1 % tail is decided. The fit was close (rms error of the
complex gain 0.001 to 0.003), and the step came out at +11.5 and -1.9 % at tt, +6.9 and -0.7 % at
ss_cold and +16.4 and -5.2 % at ss_hot, but at ff_hot the model settled 22 and 15 % too fast (16.7
and 17.1 ns against 21.5 and 20.2 ns), because there the transistors' settling is set by the ringing
near their crossover (phase margin 60.7 deg, 59 mV overshoot), which a band up to half the crossover
leaves out. A band up to 0.8 times the crossover took tt to +17.7 %. The card from the loop-break was
kept. The row stays in `signoff/pending` with the figures above.

## Flow swapped the sequencer's output cells

The first run of the stock flow on kd_seq replaced the matched and2/nand2 pair and the buf_8 drivers
that the RTL instantiates for the sampler's gates and the park switches with buffers of its own, so
TRK and TRK_N no longer came from a matched pair. Marking the cells do-not-touch stopped placement
with an error. Timing-driven placement, port buffering and buffer removal are now turned off in
`flow/config.mk`, and `flow/report.tcl` counts a violation for each of the five cells that is missing
or has another master.

## RDY later than 200 ns after PD_REQ

The logic bench found RDY 200.8 to 209.8 ns after PD_REQ falls. The release takes two to three
clocks (two synchroniser flops and the release register) and RDY follows it by 18 clocks, so at
100 MHz RDY cannot come both 18 clocks after the release and within 200 ns of PD_REQ, as the plan's
pin table asks. No change was made, because RDY is status only and the sample is within 1 % by 74 ns
(wake_up row). The item stood in `signoff/pending` until the count was cut to 16 clocks (see RDY
within 200 ns of PD_REQ below).

## DVDD current while parked

The pd bench measured 26 to 37 uA on DVDD while parked, against a budget of 10 uA at 85 C. Part of it
was the bench's own stimulus buffers (sg13g2_buf_2), which ran from DVDD in every deck, and the rest was
the sequencer's 14 flops, all clocked at 100 MHz through the park. The buffers now run from a bench
supply DBENCH at DVDD's level in every deck of `benches/`. With the buffers moved and the clock still
ungated, DVDD drew 22.8 uA at tt and 85 C. The kit's clock gate (sg13g2_lgcp_1) now stops every flop
but the two synchroniser flops while the driver is parked and idle, and DVDD draws 4.56 uA at tt,
3.91 uA at ss_cold and ss_hot and 5.72 uA at ff_hot, all at 85 C (pd bench by `signoff sim` at each
corner, kd_core extracted, the sequencer as synthesised kit cells). The VDD current did not move
(0.0283 uA at tt).

## Logic bench without a release parked before RDY

The first logic bench run with the clock gate gave failures = 1 at tt, a coverage failure: the
stimulus had no release that was parked again before RDY rose, which is the case that leaves the RDY
counter part-way while the clock is gated. A release at 1850.4 ns, parked again at 1900.5 ns, was
added to PD_REQ in `benches/logic.sp`. The next run gave failures = 0, and RDY rose 15.99 clocks after
PD fell at the release that followed.

## RDY within 200 ns of PD_REQ

The RDY counter now counts 16 clocks from the release instead of 18, so the release (two to three
clocks) and the count take at most 19 clocks. The logic bench at tt (RTL in Icarus) gives RDY 15.99
clocks after PD falls at each of the five releases that reach RDY, and 180.8 to 190.0 ns after PD_REQ
falls or RST_N rises, within the 200 ns of the pin table.

## Two-stage model's loop apart from the transistors at ss_cold

The model is now two stages with every card value from a block run of the transistors at the corner
(`doc/model.md`), and the model bench holds the card only if the model's loop-break is within 5 % in
crossover and 3 degrees in margin of the transistors' at OUT = 0.10, 0.25 and 0.40 V. Each attempt
below was run with the bench's own decks on the block runs of the corner, kd_core extracted.

1. Stage 1 as one pole fitted to the phase of its transconductance at the crossover (213 MHz at tt),
   C1 with stage 2's gate (227 fF) and the input capacitances at 1 MHz. The model crossed over 9.8 %
   low at tt (94.5 against 104.7 MHz at 0.25 V), because the transconductance of stage 1 peaks to
   1.06 times its DC value near 100 MHz while the pole takes 10 % off it.
2. Stage 1 as a pole pair placed on the complex transconductance at the crossover (271 MHz, Q 0.93
   at tt). The crossover came out 5.3 and 7.0 % high at 0.25 and 0.40 V.
3. The stage 2 block run showed that OUT sees, beside a plain 87 fF, a 541 fF branch in series with
   2.2 kOhm to VSS (the load's gate on the VBP2 bias). With that branch and the input capacitances
   taken at the crossover (58 and 135 fF, against 53 and 129 fF at 1 MHz) tt came within -0.4 % and
   +2.5 deg, +1.9 % and +2.3 deg, +3.5 % and +1.7 deg at the three levels.
4. The output device's fit with a fixed 25.85 mV thermal voltage put gm2 4 to 10 % high at ss_cold.
   kT/q of the corner, a drain-induced threshold term and the gm and gds along the operating locus in
   the fit brought it within 3 %, and ss_cold to -1.5 % and +3.5 deg at 0.10 V.
5. The input admittance of stage 1 has a negative real part near the crossover (-8 uS on 191 fF at
   100 MHz, tt), a lead of 85 to 120 ps at every corner. With that lead in the model the margins came
   within 1.3 deg at every corner at 0.10 and 0.25 V, and ss_cold missed at 0.40 V instead: 123.5
   against 117.0 MHz and 69.9 against 73.8 deg (model bench, ss_cold, commit b2a66e2).
6. The pair's transconductance and input capacitances move with the input level at ss_cold (gm1 1.100,
   1.083 and 1.039 mS, cdiff 138, 135 and 129 fF at 0.10, 0.25 and 0.40 V), where the tail has 20 mV of
   headroom at 0.40 V. A model whose gm1, cin and cdiff followed the input level quadratically through
   the three block runs met the loop check at ss_cold (+0.3 % and +0.6 deg, +2.0 % and -0.6 deg,
   +2.4 % and -0.5 deg), but its transient stopped with "timestep too small" at ss_cold, also with a
   charge-conserving input and with only gm1 moving. It was not kept.

The model of attempt 5 is the one committed. Its bench exits non-zero at ss_cold, so model_agreement
and all_code_settling read as not measured there, although the run itself gave t_err_pct 2.4 % and
code_err_pct 0.00081 %.

## Two-stage model settling faster than the transistors at ff_hot

With the model above, row model_agreement is met at tt (8.7 %) and ss_hot (7.8 %) and missed at
ff_hot, where the model settles the rising 0.10 to 0.40 V step in 16.5 ns against the transistors'
21.5 ns (-23.3 %, falling step -10.1 %, model bench, ff_hot, commit b2a66e2). The transistors' OUT
follows the column line's kick up to 458 mV (VIN at 468 mV) and rings for about 8 ns, while the
model's OUT peaks at 419 mV. The stage 1 block run with a 0.2 V input step gives an output current
that slews at 150 to 170 uA/ns and settles within 3 ns at every corner, so the slew limit fitted from
it hardly acts on the step. Ten times the fitted limit moved the rising step at ff_hot by 0.06 ns,
and a third of it moved the rising step at tt by 0.4 ns. A slew of 20 uA/ns gave the transistors' lag
in an earlier probe, but no block run gives that value. The model's OUT also rises faster than the
transistors' from 2 to 6 ns after the edge (about 70 against 60 mV/ns), which is i1_dn over Cc
(115 uA on 1.61 pF) from the DC sweep of stage 1.

## Two-stage model on the 20 mV steps

Row model_small_step_agreement misses at tt (27.1 %) and ss_hot (17.4 %) and is met at ff_hot (13.5 %),
and at ss_cold the run gave 10.4 % (model bench, commit b2a66e2). At tt the transistors settle the
steps at 0.24 to 0.26 and 0.38 to 0.40 V in 9.6 to 9.8 ns and the model in 12.0 to 12.5 ns. Both ring
near 200 MHz after the step, with 0.3 to 2 mV of error against a band of 0.26 mV, so the settling time
jumps by one half period of that ringing when a peak falls just inside or outside the band. With the
model before the input lead, scaling q1 by 0.8 took three of the four steps at 0.25 and 0.40 V to -6 %
and left the fourth at +23 %, while the loop's crossover moved by only -5 %, so the figure is set by
the ringing's last peak more than by the loop's crossover and margin.

## Two-stage model's loop at ss_cold with the input level

The card now carries the ratios of gm1, cin and cdiff at 0.10 and 0.40 V to their values at 0.25 V,
each from an AC run of stage 1 alone at that level and read at the transistors' crossover of that
level (`doc/model.md`). The model takes the level from the inputs' mean through a node with a 1 ns
time constant, holds it within 1.25 times the fitted half range and follows each value quadratically.
The loop check is now the row model_card_loop (figure `loop_misses`), and the bench exits zero when
its runs work.

1. gm1, cin and cdiff as a factor in front of the time derivative of each input. The loop check met
   at ss_cold, but the transient of the steps stopped with "timestep too small" 0.14 ps after its
   start (model bench, ss_cold, on commit b151f4e with the model changed). The same happened with the
   level taken from the raw inputs, with t_cm of 0.1 and 10 ns, and with every ratio set to 1 on the
   card. With the capacitances fixed and only gm1 moving the steps ran, so the factor outside the
   derivative is the cause.
2. cin written as a charge, the integral of its quadratic over the input's own voltage, and cdiff as
   the charge cdiff k(x) (V(inp) - V(inn)) inside the derivative. The steps run and every corner
   stands, ss_cold with +0.5 % and +0.6 deg, +2.0 % and -0.6 deg,
   +2.4 % and -0.6 deg at 0.10, 0.25 and 0.40 V (model bench, ss_cold, commit d345435). The ratios at
   ss_cold are 1.016 and 0.958 for gm1, 1.004 and 1.093 for cin, 1.022 and 0.953 for cdiff. With gm1
   alone moving, ss_cold also stood (+2.0 %, +2.0 % and -0.1 %) but the margin at 0.40 V was 1.7 deg
   low, so the capacitances were kept.
3. With `tests/faults/miller_cap_doubled.patch` applied on a copy, the card now stands at tt (worst
   +4.8 % and -1.1 deg at 0.40 V) and ss_hot (worst +4.2 % and -1.4 deg at 0.25 V), and
   `code_err_pct` reads 0.40 % and 1.46 % (model bench on a patched copy of commit d345435).

## Two-stage model's rising step at ff_hot, large-signal input charge

The rising step at ff_hot still settles 22.9 % too fast in the model (16.6 against 21.5 ns, model
bench, ff_hot, commit d345435). The transistors' column line reaches 468 mV at 27 ns, the model's
457 mV at 26 ns, and the transistors' OUT slews at 65 V/us against the model's 78 V/us. To see
whether the steered pair loads the column line more than its small-signal capacitance, the stage 1
block run of ff_hot was repeated with the input currents saved over the 0.2 V step with 0.2 ns edges.
The charge into INP was 36.6 fC (183 fF over 0.2 V) and into INN -25.5 fC (128 fF), against the
model's 197 and 137 fF, on both edges. The steered pair loads its inputs 7 % less than the card, so
the input capacitance does not explain the later and higher kick.

Two more block runs of stage 1 at ff_hot were made to look for a current that the card lacks while
OUT slews. With INP at 0.45 V and INN ramped at 65 V/us from 0.10 to 0.30 V and back, the output
current differed from the DC sweep by less than 2 uA of 115 uA, which makes the tail's capacitance
worth 30 fF at most. With INP at 0.55 V and O1 swept, the largest current out of O1 stays at 114 to
115 uA down to O1 = 0.20 V and falls to 98 uA at 0.10 V, while O1 dips only to 0.252 V in the model's
step and 0.266 V in the transistors'. Neither explains the slower rise.

The transistors' step at ff_hot with the inner nodes saved shows the cause more likely in the
boosters. During the rising step F2 falls from 0.183 to 0.123 V and CG2 from 0.405 to 0.232 V, and both
come back only after about 5 ns, while OUT overshoots. The model's stage 1 has no slow large-signal
state, and no block run yet gives one. The stage 1 block run with O1 held and INP stepped from 0.10
to 0.40 V reaches 110 uA within 3 ns and creeps to 117 uA over the next 10 ns, with CG2 at 0.05 V,
which differs from the closed loop because there F2 falls instead of rising. The model was not changed
for this step, and model_agreement still misses at ff_hot.

## Two-stage model's rising step at ff_hot, return slew of stage 1

The stage 1 block run of ff_hot (kd_core extracted, kd_boost, real bias, O1 held at 0.329 V) was
driven as in the closed loop: INP stepped from 0.10 to 0.40 V with a 1 ns edge, and INN ramped behind
it at 71 V/us (i1_dn over Cc) or at 40 V/us. With the 71 V/us ramp the current rose to 99 uA, and
when INN caught up at 9.2 ns it was still 52 uA at 9.5 ns and 39 uA at 10 ns. It fell at about
28 uA/ns and crossed zero at 11.3 ns, while F2 fell to 0.095 V and CG2 to 0.25 V. The model's
equations of stage 1 on the same inputs gave 34 and 8 uA at 9.5 and 10 ns. The card's own slew run,
a 0.2 V step with 0.2 ns edges, gives 150 to 172 uA/ns because there the input drives the pair hard
the other way. The rms error of those equations against the block over 5 to 20 ns was 9.4 uA
(71 V/us) and 10.8 uA (40 V/us), and 10.0 and 10.9 uA with the tanh placed after the pole pair
instead of before it, so that variant was dropped.

1. A return slew, the limit on the rate at which the current of stage 1 goes back to zero, set by
   hand on the ff_hot card of the model bench on commit 8c8a5a0. With 30 uA/ns after a rising output
   and 40 uA/ns after a falling one, the rising step settled in 19.45 against 21.52 ns (-9.6 %).
   With 20 and 30 uA/ns it took 23.22 ns (+7.9 %). The falling and the 20 mV steps moved by less
   than 0.1 ns.
2. The return slews fitted by the model bench from that block run (`doc/model.md`), between 80 % and
   20 % of the current left when INN reaches INP: 29.0 and 66.5 uA/ns at ff_hot, 36.3 and 52.5 at
   tt, 40.6 and 54.7 at ss_hot, 62.3 and 53.0 at ss_cold (after a rising and a falling output). The
   rising step errors became 9.0 % at ff_hot (was 22.9 %), 11.1 % at tt (was 9.3 %), 9.2 % at ss_hot
   (was 9.6 %) and 3.6 % at ss_cold (unchanged). The loop figures did not move and the 20 mV steps
   moved by 0.1 points at most (model bench at every corner, commit ad7add8, the model of 91aaeda).
   This model is kept. Row model_agreement is met at every corner, although tt's rising step is
   1.8 points further off than before.

The model's OUT slews faster than the transistors' at every corner (77.6 against 65.2 V/us at
ff_hot). i1_dn is not taken at the wrong O1, because the largest current stays at 114 to 115 uA down
to O1 = 0.20 V. In the ramped block run the transistors' current peaks at 99 uA, while the model's
equations reach 114 uA, since the pole pair (q1 0.86 at ff_hot) lets the current overshoot what the
tanh passes to it. This was not changed, because a slower slew would also slow tt's rising step,
which the model already settles too late.

## Two-stage model's stage 1, slews from zero current and a band fit of its pole pair

The outward slews sr1_up and sr1_dn were read from a 0.2 V step that swung the current of stage 1 from
one limit through zero to the other, where the model's return slews act too, so the model could not
reproduce the run that gave them. They are now read from two steps that each start with the inputs
equal (zero current) and move INP by 0.2 V up and then down. The slews fell from 150 to 173 uA/ns to
127 and 128 uA/ns at ff_hot, and are 123 to 130 uA/ns at tt and ss_cold and 109 to 117 uA/ns at ss_hot.
The step figures moved by less than 0.1 point: model_agreement 11.2 % at tt, 3.6 % at ss_cold, 9.3 %
at ss_hot and 13.2 % at ff_hot, model_small_step_agreement 27.1, 10.4, 17.6 and 13.3 % (model bench on
commit 5854fad, kd_core extracted, kd_boost as its schematic). The bench replays the step run and both
ramped runs through the model's own stage 1 (the compiled model with O1 brought out and held) and prints
each rms error over the larger current limit: 3.4 to 6.6 % on the steps, 4.0 to 5.3 % on the ramped run
and 4.7 to 6.0 % on the slower one.

The return slews were read again with a 90 % to 10 % window instead of 80 % to 20 %, which moved them
by 3 to 7 %, and on a run whose INN ramps twice as slowly, which moved them by up to a factor of 3.5
(62.3 to 17.8 uA/ns after a rising output at ss_cold, 54.7 to 26.5 after a falling one at ss_hot). The
slower ramp leaves the pair steered for longer, so the booster nodes are pulled further away. The card
keeps the ramp that follows i1 / Cc, the slew of the closed loop.

Third attempt at model_small_step_agreement. The pole pair of stage 1 was placed through the measured
magnitude and phase at the crossover, as before, and its quality factor was fitted over 0.5 to 3 times
the crossover, with a scale on gm1 (1.03 at ff_hot) that keeps the magnitude there and R1 scaled down
by the same factor to keep the DC gain. The fit lowered q1 from 0.93 to 0.79 at tt, 0.91 to 0.74 at
ss_cold, 0.89 to 0.72 at ss_hot and 0.86 to 0.75 at ff_hot, and the relative error over the band from
11.6 to 8.7 % at ff_hot. Every card stood. model_small_step_agreement went to 22.3 % at tt, 7.7 % at
ss_cold, 12.0 % at ss_hot and 14.3 % at ff_hot, but model_agreement went to 19.2 % at ff_hot (5.7, 6.2
and 7.0 % elsewhere), so the band fit breaks a locked row and is not kept (`--fit band` of the model
bench on commit 5854fad). The card keeps the fit at the crossover, and model_small_step_agreement stays
pending at tt and ss_hot with three recorded attempts.

## Folding cascodes interdigitated in two-finger units

The folding cascodes XCN1 and XCN2 were first interdigitated in units of two fingers, to bring their
centroids together. Every unit then ends in its own source strip on F, which put 15.3 um2 of junction
on F1 from XCN1 alone against 9.0 um2 side by side, and so more capacitance on the folding node that
sets the booster and mirror poles. The units were made six fingers wide (ABBA, 12 fingers a device,
same W and L), which gives 10.8 um2. The interleaved tracks still add 3.2 and 1.8 fF of wiring on F1 and
F2 and 2.2 and 0.8 fF on CG1 and CG2, while G and O1 lose 1.1 and 0.2 fF (`make wiring`). No track
order, the BAAB order or moving the F risers over their own units did better by more than 0.4 fF on
any net, and no locked row moved by more than 0.15 deg, 0.2 MHz, 0.1 dB or 0.01 ns (loop and settle
benches with kd_core extracted at ff_hot and ss_hot).

## Two-stage model's rising step at tt after kd_boost was drawn

Drawing kd_boost and speeding up its loops (mirror loads at 1 um, larger tails, 63 fF on each cascode
gate) took the transistors' rising 0.10 to 0.40 V step at tt from 18.6 to 17.0 ns. It now overshoots
by 22 mV at 8 ns and is within 0.1 mV from 18 ns, while the model stays below its final value and
reaches the band only at 19.7 ns, so model_agreement read 16.0 % at tt against 15 % (model bench on
commit ef14d7e, kd_core and kd_boost extracted). The model's loop stands within 0.23 dB and 0.8 deg of
the transistors' up to the crossover but has 1.1 dB more gain at 200 MHz and 2.7 dB at 316 MHz, where
the closed loop rings. Stage 2's block run matches its fitted card within 0.1 % up to 1 GHz, so the
excess lies in stage 1 and the inputs.

1. Stage 1's transconductance taken from a run that drives the inputs apart (INP +0.5, INN -0.5)
   instead of INP alone. Driving INP alone adds a common-mode share, and the loop drives INN, whose
   transconductance is 4 % lower than INP's at twice the crossover (0.33 dB at 200 MHz at tt). The
   card's q1 fell from 0.89 to 0.88 at tt. model_agreement gave 15.9 % at tt, 5.0 % at ss_cold and
   1.8 % at ff_hot, with every card standing. This fit is kept, because it is the transconductance
   of the model's own differential input, but it does not bring tt under 15 %.
2. The input capacitances taken at twice the crossover, where the transistors' loop sensitivity
   |1/(1+T)| peaks (2.0 to 2.2 times the crossover at every corner) and a step rings. The capacitance
   between the inputs grows from 130 to 145 fF there. model_agreement became 7.8 % at tt, 5.7 % at
   ss_cold, 3.0 % at ss_hot and 9.5 % at ff_hot, and model_small_step_agreement 20.4, 3.0, 3.7 and
   25.3 %, but the card at ss_cold crossed over 5.4 % below the transistors' and missed the loop check,
   so this fit is not kept.
3. The band fit of stage 1's pole pair (the record above) on the drawn kd_boost gave 15.2 % at tt. It
   is not kept either.

model_agreement stays unmet at tt with 15.9 % and is listed in signoff/pending. The model holds one
capacitance between its inputs at one frequency, while the transistors' grows by 11 % from the
crossover to twice it and turns from a negative to a positive conductance there, which a passive
branch of fixed value cannot follow.

4. With both pieces of the specification built (the 3.3 V variant and the folded cascode drawn
   whole), the row was taken up again. Replayed at tt, the model's rising step after the slew is not
   held back by a slew: its stage-1 current returns as gm1 times the input difference, and the whole
   loop creeps up from below with a time constant of about 3 ns (2.2 mV under the final value at
   14 ns, 0.34 mV at 20 ns), while the transistors' input overshoots by 57 mV against the model's
   44 mV, their output overshoots by 22 mV and rings out by 18 ns (a scratch replay of the bench's
   step decks to 80 ns with O1 and the model's internal nodes saved). Setting the return slews equal
   to the outward ones, dropping cb2 or the input lead each moved the settling time by 0.31 ns or
   less; a larger capacitance between the inputs shortened it, as in the second attempt (the model
   and transistor step decks of the clean-clone CI run of commit 0d530b3, cut to 80 ns, with the card
   at tt of that run). The pair's
   input capacitances and lead are now fitted by least squares over the band from the crossover to
   twice it instead of at one end, which takes in both where the loop check reads the loop and where
   the loop's sensitivity peaks. At tt cdiff went from 130 to 136 fF and tin from 69 to 54 ps, with
   cin at 58 fF. model_agreement became 14.1 % at tt (model 19.35 ns against 16.96 ns), 3.8 % at
   ss_cold, 5.0 % at ss_hot and 12.1 % at ff_hot (falling step, model 15.87 against 18.06 ns; 1.8 %
   before), every card standing with its crossover within 2 % of the transistors' at every level
   (1.8 to 4.3 % before at tt) and its phase margin within 1.3 deg (signoff sim of the model bench at
   each corner on commit 7ce395d, kd_core and kd_boost extracted). This fit is kept: the row is met at
   every corner, with the least margin at tt. model_small_step_agreement moved to 24.6 % at tt
   (0.40 to 0.38 V, model 11.03 against 8.85 ns), 5.4 % at ss_cold, 3.2 % at ss_hot and 31.5 % at
   ff_hot (0.38 to 0.40 V, 7.82 against 5.95 ns) and stays in signoff/pending.

## Booster loops ringing after the large steps

With kd_boost drawn as first sized (96 fF on each cascode gate, mirror loads 4u/2u, tails 16u), the
0.10 to 0.40 V step overshot by 12 % (37 mV) and rang near 160 MHz for about 20 ns, and the booster
loops crossed over only 1.26 to 1.32 times above the main loop (boost_loop and settle benches at tt and
ff_hot, both blocks extracted). The main loop closed on itself peaks by 0.08 dB at most, while each
booster loop peaks by 1.2 to 1.5 dB at 126 to 141 MHz, and the ring period followed the booster
crossover when it was moved, so the boosters ring when the slewing pair throws the folding nodes. The
long mirror loads put about 140 fF of gate on the mirror node BD, a pole near 0.2 GHz at the booster
crossover.

1. The cascode-gate capacitor cut from 96 to 64 fF alone. The crossover rose only 13 % (143 to
   155 MHz at tt), because the cascode's own gate is most of the load on CG, and the booster phase
   margin fell to 45.7 deg at tt, so ff_hot would have dropped under 45 deg. Not kept.
2. The same with the mirror loads at 4u/1u (4 um2, the smallest the booster offset allows). The
   booster margin rose to 51.3 deg and the 20 mV steps stopped overshooting, but the crossover stood
   at 1.59 to 1.61 times the main loop's, and the shorter mirror moved the booster's systematic
   offset, which lowered F by about 3 mV and the sinks' window at ss_hot to 27.1 mV. Not kept.
3. The same with the booster tails at six VBP units (24u) instead of four. This is the drawn design.
   The crossover is 1.68 to 1.89 times the main loop's, the booster phase margin 49.2 deg or more,
   and the sinks' window at ss_hot is back at 29.8 mV. It costs 42 uA of supply and 0.7 to 1.5 dB of
   DC gain, because the booster gain fell from 25 to 23.5 dB (boost_gain row, kudzu_boost.toml).
   Settling at ss_hot reads 34.94 ns against 34.91 ns before kd_boost was drawn, the same as with the
   first drawn sizes, so the 0.03 ns comes with the drawn wiring.

## Parked logic current on the routed sequencer

The pd bench on the flow's routed netlist, with each net's SPEF capacitance, parked DVDD at 32.0 uA
(tt, 85 C) and 38.1 uA (ff_hot) against the 10 uA row, because clock-tree synthesis had put eight
sg13g2_buf_4 on the ungated clock ahead of the gate and the two synchroniser flops. The clock is now
gated by two sg13g2_lgcp_1 of six flops each, and clock-tree synthesis builds trees only under the
gates (CTS_ARGS -clk_nets), so CLK drives the two synchroniser flops and the two gates directly.
The bench gives 5.77 uA at tt and 7.39 uA at ff_hot after a real park. The first version of the new
pd bench ran to 1050 ns and took 6 min 13 s at ss_cold against the 6-minute budget. It was shortened
to 950 ns (5 min 13 s).

The flow's new check for unconstrained endpoints found one on the design as it was: the false path on
PD_REQ left the first synchroniser flop's D unconstrained. PD_REQ now has an input delay of 0 on the
clock, with a false path for hold only.

## 3.3 V variant: level shifter at the weak crossing

kdh_ls was sized at the crossing where it can stick: DVDD 1.08 V, VDDH 3.6 V, sf, -40 C (corner ls_flip
of signoff/kudzu_hv.toml, ls bench, schematic). Against the 1u/0.4u cross-coupled hv PMOS, hv NMOS
pull-downs of 3u/0.45u did not flip, and 4u flipped only after 10.8 ns. The pull-downs are 8u/0.45u
(two fingers), twice the least width that flips: the ls bench then prints all four edges flipped with
0.930 ns of delay at ls_flip and 0.611 ns at ls_delay (fs, DVDD 1.32 V, VDDH 3.0 V, 85 C), and at most
0.046 ns of skew between TRK and TRK_N at the sampler's gates (schematic, signoff run of
signoff/kudzu_hv.toml on commit bc863ab).

## 3.3 V variant: start-up bench stopped at its first time point

The first start-up bench of the variant built its own level shifter from a kit buffer whose input sat at
DVDD while the bench's DVDD ramped from 0 V, and ngspice stopped at the first time point ("timestep too
small", node xbpd.net1, tt). The bench now drives PD and the sampler's gates through kdh_ls from kit
buffers whose inputs stay within their ramping supply, as in the whole circuit, and the row reads
3.08 mV at tt (signoff sim, schematic).

## 3.3 V variant: input noise and offset of the first core

The first kdh_core (composites of 60u/0.45u, sinks 250u/1u, mirror 150u/1u) gave 21.5 nV/rtHz at 1 MHz at
tt against the stretch row's 15, and an offset sigma of 4.07 mV against 4 (30 samples, tt); the signoff
run of signoff/kudzu_hv.toml on commit bc863ab read the noise from 18.9 (ss_cold) to 24.6 nV/rtHz
(ss_hot). A .noise run of the noise bench at tt with one summary point, outside the sign-off, put two
thirds of the output noise power in the two folding sinks (channel thermal 31 %, flicker 14 %, induced gate noise and the gate, well and bulk
resistances the rest), 22 % in the PMOS mirror and 11 % in the composites, so the sinks' and mirror's
gm over the composites' sets both rows. Each attempt below ran the noise and loop benches at tt on the
schematic (signoff sim).

1. Composites twice as wide (120u): 16.3 nV/rtHz, but the phase margin fell from 77.1 to 61.7 deg at
   tt (UGB 73.9 MHz); with Rz at about 2.4 kOhm instead of 1.6, 61.2 deg. Not kept.
2. Composites three times as wide (180u): 14.1 nV/rtHz, phase margin 55.5 deg at tt; with Rz at about
   2.4 kOhm, 59.0 deg and 87.5 MHz. ff_hot runs 7 deg under tt on the first core's loop, so this would
   miss the phase-margin row there. Not kept.
3. Mirror at L = 2u (150u): 20.7 nV/rtHz and 3.86 mV of offset sigma, but the mirror's gate pole took
   the UGB from 70.1 to 57.6 MHz and the margin to 69.0 deg at tt, which would cost the settling row its
   margin at ss_hot (42.5 of 50 ns). With composites of 90u as well: 17.6 nV/rtHz, 3.29 mV, 60.0 deg.
   Not kept.

Kept: composites of 72u, which give 3.79 mV of offset sigma and 20.0 nV/rtHz at tt, 65.9 deg at ff_hot
and 42.8 ns of settling at ss_hot (signoff sim of the loop and settle benches at those corners). The
input_noise stretch row stays unmet, listed in signoff/pending; it gates nothing. Meeting it needs the
sinks' noise cut by more than half, for example by degenerated sinks with F raised into the folding
cascode's spare margin (328 mV at OUT = 0.30 V, tt), which is a change of the bias as well as the core.

## CI over its 25 minutes with the 3.3 V variant

The first sign-off of the variant (signoff run of signoff/kudzu_hv.toml on commit bc863ab, seven jobs)
took 3520 s of CPU on 8 cores and 585 s alone, most of it in the whole-circuit benches (top, top_pd
and pd at about 250, 245 and 175 s a corner), whose kit-cell sequencer steps every clock edge. Run
beside the driver's own sign-off at four jobs (make test on commit 47c6fbd), it slowed that run to
1800 s. At the lowest priority (nice 19) it took only the cores that the driver's runs left idle,
which were few: in the clean-clone CI run of commit 1606745 the driver's runs kept all eight cores
busy for all but about three of their 22 minutes (read from the start and end times of its run
folders). With the variant's pd bench cut from 950 to 750 ns and its five whole-circuit decks at a
relative tolerance of 1e-3 (1700 s of CPU and 218 s alone, signoff run of signoff/kudzu_hv.toml on the
tree of commit 1606745), the clean-clone CI run of commit 1606745 still
took 1706 s, of which the driver's sign-off took 1516 s. The driver's five whole-circuit decks now run
at 1e-3 as well. Against that CI run at 1e-4, signoff sim of those decks at each corner at 1e-3 gave
main 0.00112, 0.00107, 0.00165 and 0.000726 % (tt, ss_cold, ss_hot, ff_hot; 0.000848, 0.00102,
0.00162 and 0.000676 % before), main_pd_request 0.00388, 0.00372, 0.00975 and 0.00438 % (0.0112,
0.00452, 0.00545 and 0.0247 %), wake_up 72.7, 67.5, 68.7 and 75.7 ns (72.6, 67.2, 68.2 and 75.7),
wake_up_rising 54.7, 62.6, 57.5 and 48.5 ns (54.5, 62.6, 57.6 and 43.8), pd_current unchanged and
pd_logic_current 5.84, 5.00, 5.00 and 7.66 uA (5.77, 4.90, 4.90 and 7.39), with kd_core and kd_boost
extracted (the 1e-4 figures from that CI run). The held error after a mid-track park request (main_pd_request) and the rising wake at
ff_hot are the figures that the tolerance moves most, by 0.02 % and 4.7 ns against limits of 0.1 %
and 200 ns. With both, the clean-clone CI run of commit c7f40fa took 1459 s (the driver's sign-off
1247 s), every row of both configurations giving the figures above. Two more clean-clone runs, of
commit 84211a1, took 1561 s and 1386 s (the driver's sign-off 1328 and 1184 s), and one of commit
0d530b3 1504 s (1281 s), so the machine's own speed moves the whole run across its 25 minutes. The
miss stood in signoff/pending (ci_time) until the cut below. The variant added about 120 to 150 s after the
driver's sign-off ends: it gets only about a third of its 1700 s of CPU while the driver's runs hold
the cores (an estimate from the length of that tail on 8 cores).

The cut came from the driver's loop bench. Every operating point of that deck ends in dynamic gmin
stepping, which starts from zero: the direct Newton solve before it failed in all 20 operating points
of each of the 98 loop runs of the clean-clone CI run of commit 0d530b3 (read from their logs), and
each output level took three operating points of the whole circuit (one to read the node voltages,
one to bias the replicas and one before each ac). The bench now skips the direct solve (noopiter) and
reads the replicas after the first ac, whose operating point has them biased: 15 operating points a
run instead of 20, each with about 9 % fewer iterations, 23.5 s against 34.3 s alone at tt. Rerun
from that CI run's decks at tt, ss_cold, ff_hot and two mismatch samples, the margins and the loop
figures printed the same digits. Other
routes to a faster operating point did not help, each tried on a scratch copy of the tt deck of that CI
run with its ten operating points alone (about 11 600 Newton iterations): a longer direct solve
(itl1 = 300 or 1000) still failed and only added iterations, source stepping in place of gmin stepping
(gminsteps = 0) took 19 700, the fixed gmin ladder (gminsteps = 5 or 12) fell through to source
stepping with about 20 500, and with noopiter (10 600 alone) a step limit of 200 iterations (itl2)
doubled the count, one of 20 cut it by 8 %, and a gmin factor of 3 or 100 or the KLU solver moved it by
less than 10 %. A .nodeset, on one node or on several, made ngspice 45 stop with a
segmentation fault on a reduced copy of the loop deck (the driver alone); a small deck with a kit MOSFET or rppd and a .nodeset ran, so the cause was not
isolated and no starting guess was used. The sequencer's smoke deck in the tests had a 100 ps output step,
which ngspice also takes as its largest time step; at 1 ns its times moved by 0.2 ps or less and its mean
supply current by 0.002 %, and
it took 250 s against 350 s (two trial runs of a scratch copy, beside two other runs). The clean-clone
CI run of commit 250bf9d then took 1288 s, of which the driver's sign-off took 1103 s and the
variant's 1235 s, and the driver's table and values were the same, byte for byte, as in the run of
commit 0d530b3. The clean-clone CI run of commit a822a92, with the model's new input fit,
took 1282 s (the driver's sign-off 1079 s, the variant's 1217 s). The clean-clone CI run of commit
2cdade3, whose changes were to documents and comments only, took 1959 s (the driver's sign-off 1654 s,
the variant's 1867 s), every figure of the driver's and the variant's tables in the README the same.
Its machine ran the loop bench's tt deck of that run alone in 39.0 s, against 23.5 s for the deck of
the same bench and cells in the trial above, so the miss stands again in signoff/pending (ci_time),
with no further cut tried.

## Release without the reference current

With VDD and DVDD up, a release (PD falling) made while IREF is still off leaves the bias off. The
start-up's kick pulls VBP down, which turns the sense device on as if the loop ran, so SENSE rises and
KICK falls with no loop current. The one-shot is then spent, and when the reference arrives the VBP and
VCASN loop stays off when cold (ss_cold, and fast transistors at 1.32 V and -40 C) and starts only
late, through leakage, at the hotter cases tried; only a park re-arms the latch. The start-up bench
has IREF on from time zero while the supplies ramp, so it never released without it. This came from a transient outside the project's benches (the driver in unity
gain, the sampler closed, the reference 1 us after the release), which is not committed. Fix: no
circuit change; the datasheet's IREF pin and its Release paragraph require IREF before the release and
while the driver is released.
