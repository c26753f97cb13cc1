# Kudzu-drive datasheet

Kudzu-drive buffers a column line of an image sensor onto the 2 pF sample of a column ADC. It is built
from IHP SG13G2 sg13_lv devices and runs from 1.08 to 1.32 V between -40 and 85 C. The driver is a
two-stage op-amp in unity-gain feedback. Its first stage is a folded cascode whose PMOS input devices
are self-cascode composites, with a small booster regulating each NMOS folding cascode. Its second stage
is a class A NMOS common source with a cap_cmim Miller capacitor and an rppd nulling resistor. A
transmission gate of kit devices connects OUT to the sample while a track is requested, and a small
sequencer (kd_seq, kit standard cells) parks the driver between rows and releases it again within
200 ns.

You drive VIN from the column line through its own source resistance (10 kOhm in every testbench),
give the driver a 10 uA reference current and a 100 MHz clock, and control it with three logic inputs.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | analog supply, whose current every current figure measures |
| DVDD | supply | equal to VDD | sequencer supply, on its own pin; while parked only the synchroniser and the two clock gates see the clock |
| VIN | input | 0.10 to 0.40 V | column line, through its source resistance |
| OUT | output | 0.10 to 0.40 V | driver output, to the sampling switch |
| IREF | input | 10 uA into the pin | reference current from your own supply; must be on before PD_REQ falls (or RST_N rises with PD_REQ low) and while the driver is released, and kept on while parked. A release without it leaves the bias off until the driver is parked and released again |
| CLK | input | 100 MHz | sequencer clock |
| RST_N | input | low resets | asynchronous reset, parks the driver and opens the switch at once |
| PD_REQ | input | high parks | park request, synchronised by two flops |
| TRK_REQ | input | synchronous to CLK | track request from the sensor's timing generator |
| TRK, TRK_N | output | DVDD | sampling switch gates |
| RDY | output | DVDD | status, rises 16 clocks after the driver is released, within 200 ns of PD_REQ falling |

## Operation

A row runs through four phases: release, track, hold and park.

**Release.** While PD_REQ is high the driver is parked. When PD_REQ falls, two flops synchronise it and
the driver is released two to three clocks later. The bias start-up runs on every release, and IREF
must be on before it: its single kick is spent on a release without IREF, and the bias then stays off
until the driver is parked and released again. The sample
is within 1 % of its final value within 200 ns of PD_REQ falling (74 ns or less in the figures
below). RDY rises 16 clocks after the release, so at most 19 clocks (190 ns at 100 MHz) after
PD_REQ falls. The sample does not need to wait for it.

**Track.** Raise TRK_REQ on a clock edge to start a track. TRK is TRK_REQ gated by the release state,
and TRK_N is its complement from a matched NAND gate, so the switch is closed for exactly the
requested track. A 0.3 V step on the column line settles on the sample to 0.1 % within 50 ns, so a
track of 50 ns is enough for any step within the input range.

**Hold.** The sample is held when TRK_REQ falls. The held sample carries a small pedestal from the
switch's charge injection and the driver's offset (see Held sample below). The ADC converts the held
sample while the switch is open.

**Park.** A rise of PD_REQ parks the driver only once no track is requested and the conversion hold
has passed. TRK must have been low for 16 full clocks (160 ns at 100 MHz), and PD rises on the next
clock edge. A park request made during a track is therefore deferred until that row's hold is over.
You should make the ADC's conversion fit in the hold, because parking pulls OUT to VSS and the open
switch then leaks the held sample. Do not start a track on the clock edge at which PD rises, because
TRK can then pulse for a gate delay. Once parked and idle, the sequencer stops its own clock behind
two of the kit's clock gates (sg13g2_lgcp_1, six flops each). The clock then reaches only the two
synchroniser flops and the two gates, with no buffer ahead of them in the routed sequencer, so DVDD
draws 5.8 uA at tt and 7.4 uA at ff_hot at 85 C (see pd_logic_current).

RST_N parks the driver and opens the switch at once, whatever the sequencer is doing. A reset during a
track therefore spoils that row's sample, and you must discard it.

## Figures

Every transistor figure below comes from a simulation in ngspice with the kit's models. kd_core (the
input pair and folded cascode) and kd_boost (its cascode boosters) are simulated as extracted from
their drawn layouts, with capacitance only, and every other block as its schematic. The view column
says so for each row ("extracted kd_core and kd_boost"). The sign-off's own report marks these rows
"on the schematic", because kd_stage2, kd_bias and kd_startup are not drawn, while the netlists of the
run hold both drawn blocks as extracted. Rows marked "model" come from the Verilog-A model with its card
fitted at that corner to block runs of the same transistors, and name the transistors that it was
compared with. The sequencer's bench is marked "RTL" and its flow "routed". The parked DVDD row
(pd_logic_current) is taken on the routed sequencer with its net capacitances, and the other
whole-circuit rows on the synthesised one.

The table holds every row of the specification and the project's own rows at every corner. It comes
from the clean-clone CI run of commit a822a92 (`.ci/run` with an empty HOME; the driver's sign-off,
`signoff run signoff/kudzu.toml`, took 1079 s on 8 cores beside the tests and the 3.3 V variant's
sign-off). The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and
ff_hot (1.32 V, 85 C). A range with a count in brackets covers fixed-seed mismatch samples. The table
is written by `scripts/results.py` and is not edited by hand. After a whole run you can rewrite it as
shown in Regenerating the figures. The five whole-circuit benches (top, top_pd, wake, wake_rise and pd)
run at a relative tolerance of 1e-3 in place of 1e-4, which about halves their time. Against the
clean-clone CI run of commit 1606745 at 1e-4, this moved main_pd_request at ff_hot from 0.0247 to
0.00438 % and wake_up_rising at ff_hot from 43.8 to 48.5 ns, and every other whole-circuit figure by
less (design failures, "CI over its 25 minutes"); every row stays met.

| row | view | limit | tt | ss_cold | ss_hot | ff_hot | verdict | sign-off report |
|---|---|---|---|---|---|---|---|---|
| settling | extracted kd_core and kd_boost | at most 50 ns | 26.2 ns | 30.9 ns | 34.9 ns | 18.1 ns | met | 34.9448 ns (at most 50) at ss_hot; 4 values from 18.065 to 34.945 |
| ugb | extracted kd_core and kd_boost | at least 40 MHz | 77.6 MHz | 108 MHz | 60.2 MHz | 63.4 MHz | met | 60.1879 MHz (at least 40) at ss_hot; 4 values from 60.188 to 108.44 |
| phase_margin | extracted kd_core and kd_boost | at least 55 deg | 71.2 deg | 70.4 deg | 73.3 deg | 65.2 deg | met | 65.2401 deg (at least 55) at ff_hot; 4 values from 65.24 to 73.343 |
| dc_gain | extracted kd_core and kd_boost | at least 66 dB | 76.1 dB | 79.6 dB | 68.9 dB | 70.5 dB | met | 68.8695 dB (at least 66) at ss_hot; 4 values from 68.87 to 79.563 |
| wake_up | extracted kd_core and kd_boost | at most 200 ns | 72.7 ns | 67.5 ns | 68.7 ns | 75.7 ns | met | 75.6751 ns (at most 200) at ff_hot; 4 values from 67.459 to 75.675 |
| pd_current (85 C) | extracted kd_core and kd_boost | at most 1 uA | 0.0295 uA | 0.00843 uA | 0.00843 uA | 0.112 uA | met | 0.111552 uA (at most 1) at ff_hot temp=85; 4 values from 0.0084316 to 0.11155 |
| active_current | extracted kd_core and kd_boost | at most 1.6 mA | 0.844 mA |  |  |  | met | 0.843675 mA (at most 1.6) at tt |
| main_tt | extracted kd_core and kd_boost | at most 0.1 % | 0.00112 % |  |  |  | met | 0.00112186 % (at most 0.1) at tt |
| main | extracted kd_core and kd_boost | at most 0.1 % | 0.00112 % | 0.00107 % | 0.00165 % | 0.000726 % | met | 0.00164509 % (at most 0.1) at ss_hot; 4 values from 0.00072553 to 0.0016451 |
| startup | extracted kd_core and kd_boost | at most 5 mV | 0.161 mV | 0.00860 mV | 0.0898 mV | 0.451 mV | met | 0.4509 mV (at most 5) at ff_hot; 4 values from 0.0086 to 0.4509 |
| model_agreement | model (against extracted kd_core and kd_boost) | at most 15 % | 14.1 % | 3.77 % | 4.95 % | 12.1 % | met | 14.0505 % (at most 15) at tt; 4 values from 3.7665 to 14.05 |
| logic_bench | RTL | at most 0 | 0 |  |  |  | met | 0 (at most 0) at tt |
| logic_setup_slack | routed | at least 0 ns | 4.47 ns |  |  |  | met | 4.468 ns (at least 0) at tt |
| logic_hold_slack | routed | at least 0 ns | 0.0956 ns |  |  |  | met | 0.0956 ns (at least 0) at tt |
| logic_route | routed | at most 0 | 0 |  |  |  | met | 0 (at most 0) at tt |
| offset_sigma (stretch) | extracted kd_core and kd_boost | at most 4 mV | 1.18 mV (sigma of 30) |  |  |  | met, gates nothing | 1.179108 mV (at most 4) at tt, sigma of 30 samples |
| input_noise (stretch) | extracted kd_core and kd_boost | at most 15 nV/rtHz | 13.4 nV/rtHz | 11.7 nV/rtHz | 15.6 nV/rtHz | 14.3 nV/rtHz | unmet, gates nothing | 15.6179 nV/rtHz (at most 15) at ss_hot; 4 values from 11.709 to 15.618, 1 outside |
| headroom_bottom | extracted kd_core and kd_boost | at least 30 mV | 32.1 mV | 36.8 mV | 30.1 mV | 26.6 mV | unmet, pending | 26.5921 mV (at least 30) at ff_hot; 4 values from 26.592 to 36.845, 1 outside |
| headroom_top | extracted kd_core and kd_boost | at least 30 mV | 190 mV | 20.1 mV | 35.0 mV | 365 mV | unmet, pending | 20.1278 mV (at least 30) at ss_cold; 4 values from 20.128 to 364.65, 1 outside |
| wake_up_rising | extracted kd_core and kd_boost | at most 200 ns | 54.7 ns | 62.6 ns | 57.5 ns | 48.5 ns | met | 62.635 ns (at most 200) at ss_cold; 4 values from 48.492 to 62.635 |
| pd_logic_current (85 C) | extracted kd_core and kd_boost | at most 10 uA | 5.84 uA | 5.00 uA | 5.00 uA | 7.66 uA | met | 7.65696 uA (at most 10) at ff_hot temp=85; 4 values from 5.0022 to 7.657 |
| main_pd_request | extracted kd_core and kd_boost | at most 0.1 % | 0.00388 % | 0.00372 % | 0.00975 % | 0.00438 % | met | 0.00974653 % (at most 0.1) at ss_hot; 4 values from 0.0037231 to 0.0097465 |
| dc_gain_mismatch | extracted kd_core and kd_boost | at least 66 dB |  |  | 67.9 to 69.4 dB (30) | 69.8 to 71.0 dB (30) | met | 67.9054 dB (at least 66) at ss_hot sample 11; 60 values from 67.905 to 70.966 |
| dc_gain_mismatch_low_supply (VDD 1.08 V, DVDD 1.08 V) | extracted kd_core and kd_boost | at least 66 dB |  |  |  | 67.6 to 68.8 dB (30) | met | 67.6036 dB (at least 66) at ff_hot dvdd=1.08 vdd=1.08 sample 11; 30 values from 67.604 to 68.819 |
| booster_phase_margin | extracted kd_core and kd_boost | at least 45 deg | 49.0 deg | 49.8 deg | 52.4 deg | 49.9 deg | met | 48.9716 deg (at least 45) at tt; 4 values from 48.972 to 52.409 |
| booster_crossover | extracted kd_core and kd_boost | at least 1.5 | 1.88 | 1.68 | 1.80 | 1.88 | met | 1.68065 (at least 1.5) at ss_cold; 4 values from 1.6806 to 1.8784 |
| all_code_settling | model (against extracted kd_core and kd_boost) | at most 0.1 % | below 0.01 % | below 0.01 % | below 0.01 % | below 0.01 % | met | 0.00370624 % (at most 0.1) at ss_hot; 4 values from 5.1765e-07 to 0.0037062 |
| model_small_step_agreement | model (against extracted kd_core and kd_boost) | at most 15 % | 24.6 % | 5.37 % | 3.17 % | 31.5 % | unmet, pending | 31.5074 % (at most 15) at ff_hot; 4 values from 3.1748 to 31.507, 2 outside |
| model_card_loop | model (against extracted kd_core and kd_boost) | at most 0 | 0 | 0 | 0 | 0 | met | 0 (at most 0) at tt; 4 values from 0 to 0 |

The sequencer's bench, reset test and flow run once, at the flow's own slow and fast library corners
and in RTL, so their rows have a figure at tt only. The violations of logic_route are those that the
flow counts itself: the detailed router's DRC, the slew, capacitance and fanout checks of its static
timing analysis, its antenna check and any output cell that it changed. The kit's DRC deck is not run
on the routed sequencer.

### What is not met

The following rows are unmet or open, and each stands in `signoff/pending` with its reason.

| item | state | reason |
|---|---|---|
| model_small_step_agreement | 24.6 % at tt and 31.5 % at ff_hot against 15 % | the model's closed loop passes more of the source than the transistors' near twice the crossover (0.77 against 0.72 at 196 MHz, OUT = 0.40 V, tt, an AC run outside the benches with the card of the CI run of commit a822a92), where the 20 mV steps ring; three recorded attempts and a fourth that moved it |
| headroom_bottom | 26.6 mV at ff_hot against 30 mV | the folding cascode under O1 at OUT = 0.10 V; three recorded attempts, and no locked row is lost (dc_gain 70.5 dB at ff_hot) |
| headroom_top | 20.1 mV at ss_cold against 30 mV | the tail's saturation margin with VIN = 0.40 V; three recorded attempts, and no locked row is lost (dc_gain 79.6 dB at ss_cold) |
| input_noise (stretch) | 15.6 nV/rtHz at ss_hot against 15, and also missed at 85 C with typical transistors at 1.08 V and with slow transistors at 1.32 V (no figure, the crossing runs leave out the noise testbench) | set by the input pair's transconductance, which falls when hot; a stretch row gates nothing |

The figures of all_code_settling (5e-7 to 0.0037 %) lie below what the solver resolves with its relative
tolerance of 1e-4 on a 0.1 to 0.4 V sample, so they say only that the row is met. The headroom windows
also fall short at three crossings (see Crossings), where none of the rows of the specification that
ran there is missed. The four planted faults are each caught by the run above: a missing nulling
resistor by phase_margin, a Miller capacitor drawn at twice its size by all_code_settling, a park that
is no longer deferred during a track by logic_bench, and a dropped well tie in the drawn core by LVS.

## Driver model

The Verilog-A model (`model/kd_driver.va`) stands for kd_opamp where a run is too long for transistors,
such as the settling of every step between codes and the sequencer's testbench. It is built as the
circuit is, as a two-stage macromodel. Stage 1 is a tanh-limited transconductor with its largest
current each way, a pole pair for the folding, mirror and booster nodes and a slew limit of its own,
into O1 with its resistance and capacitance (the gate of the output device included). Stage 2 is an
EKV output device against a nearly constant load current, so its gm and gds fall near the bottom of the
range as the transistors' do, and a rising output is limited by the load current. Cc in series with
Rz, the overlap Cgd2 and the output capacitance complete it. The inputs carry their capacitance to VSS
and between them, so the model kicks the column line as the transistors do, and gm1 and the input
capacitances follow the input level, because the tail runs short of headroom at the top of the range
at ss_cold.

Every value on the card comes from a block run of the transistors at the same corner (stage 1 with
kd_core and kd_boost extracted and the real bias, with O1 held; stage 2 with O1 and OUT held), never
from the steps that judge it. Stage 1's transconductance is taken with the inputs driven apart, and
the model bench replays each stage-1 block run through the model's own stage 1 and prints its rms
error (3 to 6 % of the current limit). Before any step, the model bench runs the model's loop-break beside the
transistors' at OUT = 0.10, 0.25 and 0.40 V, and the card stands only if the model's crossover is within
5 % and its margin within 3 degrees of theirs at each level (row model_card_loop). `doc/model.md`
gives the equations, each parameter with the block run that gives it, and the loops at every corner.

Stage 1 also carries the rate at which its current returns to zero after the pair was steered,
fitted from a block run of stage 1 with INN ramped behind a step on INP as OUT follows in the loop.
It keeps stage 1's current flowing for a few nanoseconds after INN has caught up. Its outward slews
come from steps that start with the inputs equal.

The figures below come from the model bench in the clean-clone CI run of commit a822a92, with kd_core
and kd_boost extracted. The settling times are to 0.1 % on CS, and each error compares a step of the model with the
same step of the transistors.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| transistors, 0.10 to 0.40 V up, down (ns) | 17.0, 26.2 | 23.4, 30.9 | 24.4, 34.9 | 15.7, 18.1 |
| model, 0.10 to 0.40 V up, down (ns) | 19.3, 25.0 | 24.2, 29.7 | 25.6, 34.5 | 14.0, 15.9 |
| error up, down (%) | 14.1, 4.6 | 3.6, 3.8 | 5.0, 1.3 | 10.6, 12.1 |
| worst error on the 20 mV steps (%) | **24.6** | 5.4 | 3.2 | **31.5** |
| loop apart at (levels) | none | none | none | none |
| worst error at 50 ns, 240 steps between 16 levels | below 0.01 % | below 0.01 % | below 0.01 % | below 0.01 % |

The large step agrees within 15 % in both directions at every corner, which meets the locked row
model_agreement, with the least margin at tt on the rising step (14.1 %). On the 20 mV steps the model
misses the 15 % of the project's row at tt and ff_hot. The model's loop-break stands within 2 % and 1.3
degrees of the transistors' at every level and corner, but its closed loop passes more of the source than theirs
near twice the crossover (0.77 against 0.72 of the source at 196 MHz, OUT = 0.40 V, tt; an AC run of the model bench's step decks outside the benches, with the card of the clean-clone CI run of commit a822a92), where the 20 mV steps ring, so those settle later than theirs. That row
stands in `signoff/pending`, and the attempts are recorded in `doc/failures.md`. The all-code figures
rest on the same model, so you should read them as the model's settling, to within the 15 % that it
stands off the transistors on the large step. Their values (5e-7 to 0.0037 %) lie below what the
solver resolves with its relative tolerance of 1e-4, so they show only that every step is far inside
0.1 %.

The model's settling error 50 ns after the edge on every step of a 64-level grid (4032 steps at each
corner, `make model_grid` on commit 7ce395d, kd_core and kd_boost extracted in the block runs) lies
below 0.01 % at every corner, the solver's resolution, and no step comes near 0.1 %. The full table
is in the model grid table beside this datasheet.

## Held sample

The held sample sits a little off the input, because the switch injects charge onto the sample as it
opens and the driver has its own offset. The `top_pd` testbench reads the held sample of a 200 ns track
at 0.10 V and of a 50 ns track at 0.40 V (just before the next track closes the switch), and prints the
pedestal at each level and the gain between them, (high sample - low sample) / 0.30 V. The offset and the
injection are common to every row of one column, so they are not counted as settling error.

These figures come from the `top_pd` testbench in the clean-clone CI run of commit a822a92, the whole circuit with
kd_core and kd_boost extracted, the other blocks as schematics and kd_seq as kit cells. The table was
written by `scripts/results.py figures` from that run.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| pedestal_low_mv | -3.146 | -1.157 | -1.709 | -6.328 |
| pedestal_high_mv | 1.114 | 1.242 | 1.179 | -0.3160 |
| held_gain | 1.014 | 1.008 | 1.010 | 1.020 |

At tt the held sample sits 3.1 mV under a 0.10 V input and 1.1 mV over a 0.40 V input, which gives a
gain of 1.014 from the column line to the sample. The pedestal is largest at ff_hot, 6.3 mV under a
0.10 V input, and the gain lies between 1.008 and 1.020 at the four corners. If your ADC's conversion
must be absolute, you should calibrate this offset and gain per column.

## Column line kick

During a large step the driver's input draws current through the column source, so the column line
is kicked past its new level before it settles. The settle testbench prints, for every step, the
excursion of VIN beyond the new source level in the direction of the step (`kick_STEP_mv`) and the
overshoot of the sample beyond its final value (`os_STEP_mv`). Both settle within the settling row. If
another load shares the column line, you should allow for this kick. The figures below come from the
same run (settle testbench, kd_core and kd_boost extracted).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| kick on VIN, 0.10 to 0.40 V (mV) | 59.1 | 53.5 | 54.5 | 67.5 |
| kick on VIN, 0.40 to 0.10 V (mV) | 35.1 | 30.1 | 37.6 | 42.7 |
| overshoot of the sample, 0.10 to 0.40 V (mV) | 32.9 | 2.77 | 8.22 | 53.1 |

The worst kick is 68 mV and the worst overshoot 53 mV, both at ff_hot on the 0.10 to 0.40 V step.

## Noise

The noise figure is an estimate from a small-signal `.noise` analysis of the driver in unity gain with
the sampler closed, at 1 MHz and VIN = 0.25 V. ngspice has no periodic noise analysis and its devices
are silent in transient, so the noise of the switched sample is not simulated. The driver's
input-referred density is taken with the column source resistor noiseless, and the source resistor's
own thermal noise is printed apart. The figures come from the same run (noise testbench, kd_core and
kd_boost extracted).

| figure at 1 MHz | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| driver, input-referred (nV/rtHz) | 13.4 | 11.7 | 15.6 | 14.3 |
| 10 kOhm source resistor (nV/rtHz) | 12.9 | 11.3 | 14.1 | 14.1 |

The driver misses the stretch row of 15 nV/rtHz at ss_hot, and at 85 C also with typical transistors at
1.08 V and with slow transistors at 1.32 V, because the input pair's transconductance falls when hot.
These misses come from runs of the noise testbench at those crossings outside the project's own runs;
the crossing runs leave the noise testbench out, so no figure is given for them.

## Plots

The plots are made by `make plots` from a whole sign-off run (see Regenerating the figures). Each names
its run and view in its title. Every plot below except the layouts and the grid comes from the
clean-clone CI run of commit a822a92.

The 0.10 to 0.40 V step and its reverse on CS, on the transistors and on the model, at the corner of
the worst agreement (tt):

![Step on transistors and model](step.png)

The loop gain at the corner of the least phase margin (ff_hot), by double injection at all five output
levels:

![Loop gain at ff_hot](loop_gain.png)

The wake-up towards 0.10 V at the corner of the slowest wake-up (ff_hot), from PD_REQ falling with the
sample preset to 0.40 V:

![Wake-up at ff_hot](wake.png)

The input offset of the 30 fixed-seed mismatch samples at tt:

![Offset histogram](offset.png)

The drawn blocks, kd_core and kd_boost, from their GDS (`make image`):

![kd_core](kd_core.png)

![kd_boost](kd_boost.png)

The model's settling error 50 ns after the edge on every step of the 64-level grid at each corner
(`make model_grid` on commit 7ce395d). The diagonal holds no step:

![Model settling error on every step between codes](model_grid.png)

## Crossings

The four sign-off corners leave out some combinations that the supply, temperature and passive ranges
allow. Each block's shortest testbenches (loop, boost_loop, settle, startup, idd and pd) were run once
at those crossings with kd_core and kd_boost extracted, the other blocks as schematics and the routed
sequencer in the pd testbench, by `make crossings` (which runs `signoff sim
crossings/kudzu_crossings.toml loop boost_loop settle startup idd pd --corner CORNER` for each) on
commit b94dbc9. The full table, with both gain rows under mismatch, is the crossing-run table that
`make crossings` writes beside this datasheet.

| crossing | settling | UGB | phase margin | DC gain | booster phase margin | PD current (85 C) | start-up |
|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 85 C, bcs | 18.1 ns | 62.4 MHz | 66.9 deg | 68.4 dB | 51.4 deg | 0.102 uA | 0.30 mV |
| ss, 1.32 V, -40 C, wcs | 30.6 ns | 115.8 MHz | 66.6 deg | 83.3 dB | 46.1 deg | 0.010 uA | 0.10 mV |
| ff, 1.32 V, -40 C, bcs | 18.7 ns | 99.2 MHz | 68.9 deg | 82.7 dB | 46.7 deg | 0.112 uA | 0.19 mV |
| ss, 1.08 V, 85 C, bcs | 20.5 ns | 57.3 MHz | 68.8 deg | 68.0 dB | 52.8 deg | 0.008 uA | 0.11 mV |
| ss, 1.08 V, -40 C, bcs | 19.1 ns | 90.7 MHz | 70.8 deg | 79.1 dB | 50.2 deg | 0.008 uA | 0.01 mV |
| ff, 1.32 V, 85 C, wcs | 31.4 ns | 70.9 MHz | 62.2 deg | 69.9 dB | 49.7 deg | 0.112 uA | 0.64 mV |

Of the specification, the rows settling, ugb, phase_margin, dc_gain, pd_current, active_current and
startup ran at the crossings, and each of them is met at every crossing. The whole-circuit, wake-up,
model, logic, offset and noise rows were not run there. The least phase margin (62.2 degrees) is at
the fast corner with wcs passives, where the Miller capacitor and the nulling resistor are both at
their high end. The least gain under mismatch is 67.0 dB (ss, 1.08 V, 85 C with bcs passives, and ff,
1.32 V, 85 C with wcs passives at 1.08 V, 30 samples each). The booster loops keep 46.1 degrees or more
and cross over at 1.52 times the main loop or more, and the parked DVDD current stays at 7.4 uA or
less. The headroom of stage 1 (the project's own 30 mV rows) is short at three crossings: 24.3 mV at
ff, 1.08 V, 85 C and 25.9 mV at ss, 1.08 V, 85 C with bcs passives at the bottom of the range, and
26.1 mV at ss, 1.08 V, -40 C with bcs passives at the top. The gain holds there, and these misses are
listed with the headroom rows.

## Using the model in your own deck

The Verilog-A model (`model/kd_driver.va`) is compiled by OpenVAF into `build/model/kd_driver.osdi`
with `make model`. Load it in ngspice with `pre_osdi` before the netlist is parsed, give it a `.model`
card, and place it with an instance whose name begins with N. The ports are INP, INN, OUT, VDD, VSS and
PD (high parks). The model carries its own output stage, so OUT drives your load directly.

```
Column driver model in a system deck
.control
pre_osdi build/model/kd_driver.osdi
.endc

.include model/kd_typical.card

vdd VDD 0 1.2
vpd PD 0 0
vsrc SRC 0 pwl(0 0.10 20n 0.10 21n 0.40)
rsrc SRC VIN 10k
ndrv VIN OUT OUT VDD 0 PD kd_typical
cs OUT 0 2p

.control
tran 0.1n 120n
meas tran v_end find v(out) at=120n
.endc
.end
```

`model/kd_typical.card` holds the card that the model bench makes at tt, as `.model kd_typical
kd_driver`, and its first lines name the commit and the run that made it (`make model_card` writes it
again). For another corner, take the card from the model bench's run folder (`card.txt`). The deck
above runs as shown in ngspice 45 from the project's root after `make model`, and OUT ends at 0.3998 V
(the offset and the finite gain). Note that the model settles the large step within 15 % of the
transistors but the 20 mV steps up to 32 % away from them (see Driver model), so keep that margin on
any settling figure that you take from it.

## The 3.3 V variant (kudzu-drive hv)

Kudzu-drive hv buffers a column line of a sensor whose pixel array and column lines run at 3.3 V onto
the 2 pF sample of a column ADC. It is the same two-stage driver built from IHP SG13G2 sg13_hv devices,
on an analog supply VDDH of 3.0 to 3.6 V, over a column range of 0.30 to 1.70 V, between -40 and 85 C.
The sequencer kd_seq is the 1.2 V driver's, unchanged, on its own logic supply DVDD, and two level
shifters carry its PD and TRK up to VDDH. Every block of the variant is a schematic: none is drawn, and
the Verilog-A model has no card for it. Its rows are the project's own, with the 1.2 V driver's limits,
in `signoff/kudzu_hv.toml`.

### Pins of kdh_top

| pin | direction | level | function |
|---|---|---|---|
| VDDH, VSS | supply | 3.0 to 3.6 V | analog supply, also of the level shifters' outputs and of the sampler's gates; every current figure of the variant measures it |
| DVDD | supply | 1.08 to 1.32 V | sequencer and the level shifters' input stages, on its own pin; its current is printed apart |
| VIN | input | 0.30 to 1.70 V | column line, through its source resistance |
| OUT | output | 0.30 to 1.70 V | driver output, to the sampling switch |
| IREF | input | 10 uA into the pin | reference current from your own supply, kept on while parked |
| CLK, RST_N, PD_REQ, TRK_REQ | input | DVDD | as for the 1.2 V driver |
| TRK, TRK_N | output | VDDH | sampling switch gates, both from the TRK level shifter |
| RDY | output | DVDD | as for the 1.2 V driver |

### Operation

A row runs through the same release, track, hold and park as on the 1.2 V driver, from the same
sequencer and clock. PD and TRK leave kd_seq at DVDD levels. Each goes through a level shifter of its
own (kdh_ls: an inverter on DVDD, two hv NMOS pull-downs, a cross-coupled hv PMOS pair and three
matched hv inverters on each output), which draws no static current in either state. PD drives the
park switches and the bias of every block of the driver. TRK and TRK_N both come from the TRK shifter,
whose two outputs are the complements of one latch, so the sampler's gates switch together; kd_seq's
own TRK_N output is left unloaded. The shifter adds its delay (0.47 to 1.03 ns at the four corners) to
the release and to each edge of the track.

DVDD and VDDH are separate pins. The ls bench runs the shifters alone at the two crossings of their
ranges, DVDD 1.08 V against VDDH 3.6 V (sf, -40 C, where a shifter could stick) and DVDD 1.32 V against
VDDH 3.0 V (fs, 85 C, the slowest edge); the rest of the circuit is simulated at the four corners only,
where DVDD is low when VDDH is low. The start-up bench ramps VDDH and DVDD together from 0 V in 10 us;
other power-up orders are not simulated.

During a wake the switch closes as soon as the driver is released, while OUT is still parked at VSS, so
the sample first falls towards VSS (to between 0.009 and 0.216 V at the four corners, in both wake
benches) before the driver takes it to the input; on the way up to 1.70 V it overshoots to at most
2.13 V (ff_hot). These are the extremes of the sample in the wake and wake_rise benches of the
clean-clone CI run of commit c7f40fa (schematic). The wake-up figures below are taken on the sample
and include both.

### Figures

Every figure of the variant comes from a simulation in ngspice with the kit's models, with every block
simulated as its schematic (the view column says "schematic"), and kd_seq as the synthesised netlist of
kit cells in the whole-circuit rows. The table comes from the clean-clone CI run of commit c7f40fa
(`signoff run signoff/kudzu_hv.toml` inside `make test`, which ended SIGNOFF PASS on this
configuration); the run of commit 1606745 gave the same figures. It is written by `scripts/results.py` (`make -s hv_results`) and is not edited by hand.
The corners are tt (VDDH 3.3 V, DVDD 1.2 V, 27 C), ss_cold (3.0 V, 1.08 V, -40 C), ss_hot (3.0 V,
1.08 V, 85 C) and ff_hot (3.6 V, 1.32 V, 85 C), and the supply crossings ls_flip (sf, DVDD 1.08 V, VDDH
3.6 V, -40 C) and ls_delay (fs, DVDD 1.32 V, VDDH 3.0 V, 85 C) serve the level shifter's rows alone.
The whole-circuit benches run at a relative tolerance of 1e-3 and the others at 1e-4.

| row | view | limit | tt | ss_cold | ss_hot | ff_hot | ls_flip | ls_delay | verdict | sign-off report |
|---|---|---|---|---|---|---|---|---|---|---|
| main_tt | schematic | at most 0.1 % | 0.00466 % |  |  |  |  |  | met | 0.0046613 % (at most 0.1) at tt |
| main | schematic | at most 0.1 % | 0.00466 % | 0.00306 % | 0.0197 % | 0.00733 % |  |  | met | 0.0196843 % (at most 0.1) at ss_hot; 4 values from 0.0030648 to 0.019684 |
| main_pd_request | schematic | at most 0.1 % | 0.0287 % | 0.0372 % | 0.0148 % | 0.0101 % |  |  | met | 0.037236 % (at most 0.1) at ss_cold; 4 values from 0.01012 to 0.037236 |
| pd_current (85 C) | schematic | at most 1 uA | 0.0176 uA | 0.0209 uA | 0.0209 uA | 0.0284 uA |  |  | met | 0.0284486 uA (at most 1) at ff_hot temp=85; 4 values from 0.0176 to 0.028449 |
| wake_up | schematic | at most 200 ns | 64.5 ns | 66.5 ns | 68.0 ns | 66.9 ns |  |  | met | 68.0106 ns (at most 200) at ss_hot; 4 values from 64.465 to 68.011 |
| wake_up_rising | schematic | at most 200 ns | 72.8 ns | 76.5 ns | 83.8 ns | 71.0 ns |  |  | met | 83.8225 ns (at most 200) at ss_hot; 4 values from 71.006 to 83.823 |
| settling | schematic | at most 50 ns | 38.0 ns | 34.1 ns | 42.8 ns | 39.9 ns |  |  | met | 42.8177 ns (at most 50) at ss_hot; 4 values from 34.111 to 42.818 |
| ugb | schematic | at least 40 MHz | 72.5 MHz | 78.7 MHz | 61.4 MHz | 67.4 MHz |  |  | met | 61.4263 MHz (at least 40) at ss_hot; 4 values from 61.426 to 78.656 |
| phase_margin | schematic | at least 55 deg | 72.7 deg | 77.5 deg | 78.0 deg | 65.9 deg |  |  | met | 65.8729 deg (at least 55) at ff_hot; 4 values from 65.873 to 77.96 |
| dc_gain | schematic | at least 66 dB | 82.9 dB | 83.1 dB | 81.4 dB | 81.0 dB |  |  | met | 80.9798 dB (at least 66) at ff_hot; 4 values from 80.98 to 83.086 |
| active_current | schematic | at most 1.6 mA | 1.06 mA |  |  |  |  |  | met | 1.0573 mA (at most 1.6) at tt |
| startup | schematic | at most 5 mV | 2.87 mV | 2.32 mV | 2.31 mV | 3.59 mV |  |  | met | 3.5941 mV (at most 5) at ff_hot; 4 values from 2.3091 to 3.5941 |
| ls_flip | schematic | at least 4 |  |  |  |  | 4.00 |  | met | 4 (at least 4) at ls_flip |
| ls_delay | schematic | at most 2 ns |  |  |  |  |  | 0.611 ns | met | 0.6106 ns (at most 2) at ls_delay |
| sampler_skew | schematic | at most 0.2 ns | 0.0272 ns | 0.0133 ns | 0.0139 ns | 0.0224 ns | 0.0460 ns | 0.0346 ns | met | 0.04598 ns (at most 0.2) at ls_flip; 6 values from 0.0133 to 0.04598 |
| offset_sigma (stretch) | schematic | at most 4 mV | 3.79 mV (sigma of 30) |  |  |  |  |  | met, gates nothing | 3.786153 mV (at most 4) at tt, sigma of 30 samples |
| input_noise (stretch) | schematic | at most 15 nV/rtHz | 20.0 nV/rtHz | 17.6 nV/rtHz | 22.9 nV/rtHz | 21.8 nV/rtHz |  |  | unmet, gates nothing | 22.8834 nV/rtHz (at most 15) at ss_hot; 4 values from 17.588 to 22.883, 4 outside |

The level shifters, from the ls bench of the same run (kdh_ls from a kit buffer into the sampler's
gates): delay from the input's edge at half DVDD to TRK or TRK_N at half VDDH, skew between TRK and
TRK_N at the sampler's gates over both edges, and the static current of one shifter from each supply
while it holds its state.

| figure | tt | ss_cold | ss_hot | ff_hot | ls_flip | ls_delay |
|---|---|---|---|---|---|---|
| t_delay_ns | 0.584 | 0.873 | 1.03 | 0.470 | 0.929 | 0.611 |
| skew_ns | 0.0272 | 0.0133 | 0.0139 | 0.0224 | 0.0460 | 0.0346 |
| i_vddh_static_ua | 0.000162 | 0.000142 | 0.000170 | 0.000838 | 0.000196 | 0.000282 |
| i_dvdd_static_ua | 8e-05 | 4.87e-06 | 0.000108 | 0.00752 | 2.75e-05 | 0.000887 |

The DVDD current of the whole circuit, from the pd bench of the same run (schematic, 85 C, synthesised
kd_seq, which has no clock tree): awake 52.6 uA at tt, 43.9 uA at ss_cold and ss_hot and 62.7 uA at ff_hot, and parked
(the worst of parked from reset at both input levels and after a release, track and park) 5.90, 5.13,
5.13 and 7.76 uA. The variant has no row on it; the routed sequencer is not simulated in the variant.

The held sample, from the top_pd bench of the same run: the sample held after a 200 ns track at 0.30 V
(pedestal_low_mv) and after a 50 ns track at 1.70 V (pedestal_high_mv) against the input, and the ratio
of the held swing to the input's (held_gain). The switch's charge, as it opens, sets most of it.

| figure | tt | ss_cold | ss_hot | ff_hot | ls_flip | ls_delay |
|---|---|---|---|---|---|---|
| pedestal_low_mv | -14.0 | -10.8 | -10.5 | -18.4 | not run | not run |
| pedestal_high_mv | -5.12 | -3.28 | -2.88 | -7.71 | not run | not run |
| held_gain | 1.01 | 1.01 | 1.01 | 1.01 | not run | not run |

The settle bench of the same run prints the worst overshoot of the sample beyond its final value and the
worst kick of the column line at VIN, over the nine steps. The worst overshoot comes from the rising
full-range step (0.30 to 1.70 V), where the driver slews and overshoots before it settles, and the worst
kick from the falling one, where the input capacitance kicks the column line through the source's
10 kOhm.

| figure | tt | ss_cold | ss_hot | ff_hot | ls_flip | ls_delay |
|---|---|---|---|---|---|---|
| overshoot_mv | 73.2 | 12.7 | 6.60 | 132 | not run | not run |
| kick_mv | 240 | 247 | 238 | 219 | not run | not run |

The noise at 1 MHz, from `.noise` with the sampler closed at VIN = 1.00 V (noise bench of the same run),
input-referred with the source resistor noiseless, and the 10 kOhm resistor's own noise apart. As for the
1.2 V driver, the noise of the switched sample is not simulated.

| figure | tt | ss_cold | ss_hot | ff_hot | ls_flip | ls_delay |
|---|---|---|---|---|---|---|
| en_nv | 20.0 | 17.6 | 22.9 | 21.8 | not run | not run |
| en_source_nv | 12.9 | 11.3 | 14.1 | 14.1 | not run | not run |

### What is not met

| item | state | reason |
|---|---|---|
| input_noise (stretch) | 17.6 to 22.9 nV/rtHz against 15 | two thirds of the noise power comes from the folding sinks; three recorded attempts (wider composites, a longer mirror) cost phase margin or crossover that the rows need; a stretch row gates nothing |
| drawn blocks and model card | none | every block of the variant is a schematic and the model has no hv card |

Both stand in `signoff/pending`.

## Regenerating the figures

After a whole run (`make test`, or `signoff run signoff/kudzu.toml`), the run folder is
`build/signoff/kudzu`. It holds `spec/values.csv` and one folder for each testbench and corner
(`spec/BENCH/CORNER`, with `_sample_N` for mismatch samples). Name the run when you regenerate, because
every table and plot carries that name:

```
python3 scripts/results.py --run "the CI run of commit abc1234" spec build/signoff/kudzu
make plots RUN_NAME="the CI run of commit abc1234"
python3 scripts/results.py figures build/signoff/kudzu top_pd pedestal_low_mv pedestal_high_mv held_gain --digits 4
python3 scripts/results.py figures build/signoff/kudzu settle kick_0p10_0p40_mv kick_0p40_0p10_mv os_0p10_0p40_mv
python3 scripts/results.py figures build/signoff/kudzu noise en_nv en_source_nv
python3 scripts/results.py figures build/signoff/kudzu model t_tr_up_ns t_model_up_ns t_err_up_pct t_tr_down_ns t_model_down_ns t_err_down_pct q1 sr1_up_ua_ns sr1_dn_ua_ns replay_steps_rms_pct replay_ramped_rms_pct sr_rise_v_us sr_fall_v_us code_err_pct
```

`make plots` writes `loop_gain.png`, `wake.png`, `offset.png`, `step.png` and `model_grid.png` in
`doc/` and checks that `kd_core.png` is there. You can choose plots with `PLOTS="loop wake offset
layout"`, and another run folder with `RUN_FOLDER=...`. A missing input stops the script with its path.

For the 3.3 V variant, after `make test` or `signoff run signoff/kudzu_hv.toml`, the run folder is
`build/signoff/kudzu_hv`:

```
make -s hv_results HV_RUN_NAME="the CI run of commit abc1234"
make hv_plots HV_RUN_NAME="the CI run of commit abc1234"
python3 scripts/results.py --config signoff/kudzu_hv.toml figures build/signoff/kudzu_hv ls t_delay_ns skew_ns i_vddh_static_ua i_dvdd_static_ua
```
