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
