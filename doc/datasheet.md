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
| DVDD | supply | equal to VDD | sequencer supply, on its own pin; while parked only the synchroniser is clocked |
| VIN | input | 0.10 to 0.40 V | column line, through its source resistance |
| OUT | output | 0.10 to 0.40 V | driver output, to the sampling switch |
| IREF | input | 10 uA into the pin | reference current from your own supply, kept on while parked |
| CLK | input | 100 MHz | sequencer clock |
| RST_N | input | low resets | asynchronous reset, parks the driver and opens the switch at once |
| PD_REQ | input | high parks | park request, synchronised by two flops |
| TRK_REQ | input | synchronous to CLK | track request from the sensor's timing generator |
| TRK, TRK_N | output | DVDD | sampling switch gates |
| RDY | output | DVDD | status, rises 16 clocks after the driver is released, within 200 ns of PD_REQ falling |

## Operation

A row runs through four phases: release, track, hold and park.

**Release.** While PD_REQ is high the driver is parked. When PD_REQ falls, two flops synchronise it and
the driver is released two to three clocks later. The bias start-up runs on every release. The sample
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
TRK can then pulse for a gate delay. Once parked and idle, the sequencer stops its own clock behind the
kit's clock gate (sg13g2_lgcp_1), and only the two synchroniser flops stay clocked, so DVDD draws the
synchroniser's current alone (see pd_logic_current).

RST_N parks the driver and opens the switch at once, whatever the sequencer is doing. A reset during a
track therefore spoils that row's sample, and you must discard it.

## Figures

Every transistor figure below comes from a simulation in ngspice with the kit's models. kd_core (the
input pair and folded cascode) is simulated as extracted from its drawn layout, with capacitance only,
and every other block as its schematic. The view column says so for each row ("extracted kd_core"). The
sign-off's own report marks these rows "on the schematic", because the other blocks are not drawn,
while the netlists of the run hold kd_core as extracted. Rows marked "model" come from the Verilog-A
model with its card fitted at that corner to block runs of the same transistors, the sequencer's bench
is marked "RTL" and its flow "routed".

The table holds every row of the specification and the project's own rows at every corner. It comes
from the clean-clone CI run of commit c37e12c (`.ci/run`, `signoff run signoff/kudzu.toml`, 1085 s in
all on 8 cores). The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and
ff_hot (1.32 V, 85 C). A range with a count in brackets covers fixed-seed mismatch samples. The table
is written by `scripts/results.py` and is not edited by hand. After a whole run you can rewrite it as
shown in Regenerating the figures.

| row | view | limit | tt | ss_cold | ss_hot | ff_hot | verdict | sign-off report |
|---|---|---|---|---|---|---|---|---|
| settling | extracted kd_core | at most 50 ns | 26.0 ns | 30.8 ns | 34.9 ns | 21.5 ns | met | 34.9108 ns (at most 50) at ss_hot; 4 values from 21.523 to 34.911 |
| ugb | extracted kd_core | at least 40 MHz | 79.0 MHz | 110 MHz | 61.0 MHz | 64.1 MHz | met | 61.0454 MHz (at least 40) at ss_hot; 4 values from 61.045 to 110.14 |
| phase_margin | extracted kd_core | at least 55 deg | 66.4 deg | 65.0 deg | 68.4 deg | 60.7 deg | met | 60.6794 deg (at least 55) at ff_hot; 4 values from 60.679 to 68.398 |
| dc_gain | extracted kd_core | at least 66 dB | 77.2 dB | 80.2 dB | 69.5 dB | 71.9 dB | met | 69.5487 dB (at least 66) at ss_hot; 4 values from 69.549 to 80.208 |
| wake_up | extracted kd_core | at most 200 ns | 71.5 ns | 66.3 ns | 67.1 ns | 74.1 ns | met | 74.0753 ns (at most 200) at ff_hot; 4 values from 66.338 to 74.075 |
| pd_current (85 C) | extracted kd_core | at most 1 uA | 0.0283 uA | 0.00808 uA | 0.00808 uA | 0.108 uA | met | 0.107704 uA (at most 1) at ff_hot temp=85; 4 values from 0.0080794 to 0.1077 |
| active_current | extracted kd_core | at most 1.6 mA | 0.802 mA |  |  |  | met | 0.802316 mA (at most 1.6) at tt |
| main_tt | extracted kd_core | at most 0.1 % | 0.00182 % |  |  |  | met | 0.00181981 % (at most 0.1) at tt |
| main | extracted kd_core | at most 0.1 % | 0.00182 % | 0.00127 % | 0.00207 % | 0.00115 % | met | 0.00206833 % (at most 0.1) at ss_hot; 4 values from 0.0011516 to 0.0020683 |
| startup | extracted kd_core | at most 5 mV | 0.146 mV | 0.00850 mV | 0.0846 mV | 0.420 mV | met | 0.4204 mV (at most 5) at ff_hot; 4 values from 0.0085 to 0.4204 |
| model_agreement | model | at most 15 % | 11.1 % | 3.56 % | 9.24 % | 13.2 % | met | 13.2003 % (at most 15) at ff_hot; 4 values from 3.5574 to 13.2 |
| logic_bench | RTL | at most 0 | 0 |  |  |  | met | 0 (at most 0) at tt |
| logic_setup_slack | routed | at least 0 ns | 4.49 ns |  |  |  | met | 4.4898 ns (at least 0) at tt |
| logic_hold_slack | routed | at least 0 ns | 0.0980 ns |  |  |  | met | 0.098 ns (at least 0) at tt |
| logic_route | routed | at most 0 | 0 |  |  |  | met | 0 (at most 0) at tt |
| offset_sigma (stretch) | extracted kd_core | at most 4 mV | 1.03 mV (sigma of 30) |  |  |  | met, gates nothing | 1.030204 mV (at most 4) at tt, sigma of 30 samples |
| input_noise (stretch) | extracted kd_core | at most 15 nV/rtHz | 13.4 nV/rtHz | 11.7 nV/rtHz | 15.6 nV/rtHz | 14.3 nV/rtHz | unmet, gates nothing | 15.6183 nV/rtHz (at most 15) at ss_hot; 4 values from 11.7 to 15.618, 1 outside |
| headroom_bottom | extracted kd_core | at least 30 mV | 32.2 mV | 36.3 mV | 30.1 mV | 25.9 mV | unmet, pending | 25.9341 mV (at least 30) at ff_hot; 4 values from 25.934 to 36.343, 1 outside |
| headroom_top | extracted kd_core | at least 30 mV | 190 mV | 20.1 mV | 35.0 mV | 365 mV | unmet, pending | 20.1308 mV (at least 30) at ss_cold; 4 values from 20.131 to 364.63, 1 outside |
| wake_up_rising | extracted kd_core | at most 200 ns | 57.2 ns | 63.8 ns | 59.1 ns | 51.9 ns | met | 63.8187 ns (at most 200) at ss_cold; 4 values from 51.908 to 63.819 |
| pd_logic_current (85 C) | extracted kd_core | at most 10 uA | 4.56 uA | 3.91 uA | 3.91 uA | 5.72 uA | met | 5.72495 uA (at most 10) at ff_hot temp=85; 4 values from 3.9114 to 5.7249 |
| main_pd_request | extracted kd_core | at most 0.1 % | 0.00594 % | 0.00551 % | 0.0116 % | 0.00291 % | met | 0.0115888 % (at most 0.1) at ss_hot; 4 values from 0.0029114 to 0.011589 |
| dc_gain_mismatch | extracted kd_core | at least 66 dB |  |  | 68.6 to 70.5 dB (30) | 71.2 to 72.5 dB (30) | met | 68.6238 dB (at least 66) at ss_hot sample 26; 60 values from 68.624 to 72.508 |
| dc_gain_mismatch_low_supply (VDD 1.08 V, DVDD 1.08 V) | extracted kd_core | at least 66 dB |  |  |  | 68.6 to 70.1 dB (30) | met | 68.6169 dB (at least 66) at ff_hot dvdd=1.08 vdd=1.08 sample 1; 30 values from 68.617 to 70.106 |
| booster_phase_margin | extracted kd_core | at least 45 deg | 49.3 deg | 51.7 deg | 53.5 deg | 47.4 deg | met | 47.3797 deg (at least 45) at ff_hot; 4 values from 47.38 to 53.489 |
| all_code_settling | model | at most 0.1 % | 6.71e-05 % | 0.000714 % | 0.00369 % | 1.03e-06 % | met | 0.00368568 % (at most 0.1) at ss_hot; 4 values from 1.0338e-06 to 0.0036857 |
| model_small_step_agreement | model | at most 15 % | 27.1 % | 10.4 % | 17.6 % | 13.3 % | unmet, pending | 27.0911 % (at most 15) at tt; 4 values from 10.367 to 27.091, 2 outside |
| model_card_loop | model | at most 0 | 0 | 0 | 0 | 0 | met | 0 (at most 0) at tt; 4 values from 0 to 0 |

The sequencer's bench, reset test and flow run once, at the flow's own slow and fast library corners
and in RTL, so their rows have a figure at tt only. The violations of logic_route are those that the
flow counts itself: the detailed router's DRC, the slew, capacitance and fanout checks of its static
timing analysis, its antenna check and any output cell that it changed. The kit's DRC deck is not run
on the routed sequencer.

### What is not met

The following rows are unmet or open, and each stands in `signoff/pending` with its reason.

| item | state | reason |
|---|---|---|
| model_small_step_agreement | 27.1 % at tt and 17.6 % at ss_hot against 15 % | on the 20 mV steps the model and the transistors both ring near 200 MHz at the edge of the 0.1 % band, so a settling time moves by half a period of that ringing; attempts recorded (see Driver model) |
| headroom_bottom | 25.9 mV at ff_hot against 30 mV | the folding cascode under O1 at OUT = 0.10 V; three recorded attempts, and no locked row is lost (dc_gain 71.9 dB at ff_hot) |
| headroom_top | 20.1 mV at ss_cold against 30 mV | the tail's saturation margin with VIN = 0.40 V; three recorded attempts, and no locked row is lost (dc_gain 80.2 dB at ss_cold) |
| input_noise (stretch) | 15.6 nV/rtHz at ss_hot against 15 | set by the input pair's transconductance at ss_hot; a stretch row gates nothing |
| core_gm1 (kd_core's own configuration) | 0.88 mS worst against 0.75 mS, counted on a schematic | its testbench holds kd_boost, which has no layout yet |

The headroom windows also fall short at three crossings (see Crossings), where none of the rows of the
specification that ran there is missed. The four planted faults are each caught by the run above: a missing nulling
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
kd_core extracted, kd_boost and the real bias, with O1 held; stage 2 with O1 and OUT held), never from
the steps that judge it. Before any step, the model bench runs the model's loop-break beside the
transistors' at OUT = 0.10, 0.25 and 0.40 V, and the card stands only if the model's crossover is within
5 % and its margin within 3 degrees of theirs at each level (row model_card_loop). `doc/model.md`
gives the equations, each parameter with the block run that gives it, and the loops at every corner.

Stage 1 also carries the rate at which its current returns to zero after the pair was steered,
fitted from a block run of stage 1 with INN ramped behind a step on INP as OUT follows in the loop.
It keeps stage 1's current flowing for a few nanoseconds after INN has caught up, which gives the
transistors' overshoot on the rising step.

The figures below come from the model bench (`signoff sim signoff/kudzu.toml model`) at each corner on
commit ad7add8, with kd_core extracted. The settling times are to 0.1 % on CS, and each error compares a
step of the model with the same step of the transistors.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| transistors, 0.10 to 0.40 V up, down (ns) | 18.6, 26.0 | 23.4, 30.8 | 23.3, 34.9 | 21.5, 20.2 |
| model, 0.10 to 0.40 V up, down (ns) | 20.7, 25.2 | 24.2, 29.8 | 25.4, 34.5 | 19.6, 17.5 |
| error up, down (%) | 11.1, 3.0 | 3.6, 3.5 | 9.2, 1.3 | 9.0, 13.2 |
| worst error on the 20 mV steps (%) | **27.1** | 10.4 | **17.6** | 13.3 |
| loop apart at (levels) | none | none | none | none |
| worst error at 50 ns, 240 steps between 16 levels (%) | 0.000067 | 0.00071 | 0.0037 | 0.0000010 |

The large step agrees within 15 % in both directions at every corner (row model_agreement). On the
20 mV steps the model and the transistors both ring near 200 MHz at the edge of the 0.1 % band, and
the model misses the 15 % of the project's row at tt and ss_hot. That row stands in
`signoff/pending`, and the attempts are recorded in `doc/failures.md`. The all-code figures rest on the
same model, so you should read them as the model's settling.

The model's settling error 50 ns after the edge on every step of a 64-level grid (4032 steps at each
corner, `make model_grid`, commit 12719f4) is at most 0.0033 % (ss_hot),
and no step exceeds 0.1 %. The full table is in the model grid table beside this datasheet.

## Held sample

The held sample sits a little off the input, because the switch injects charge onto the sample as it
opens and the driver has its own offset. The `top_pd` testbench reads the held sample of a 200 ns track
at 0.10 V and of a 50 ns track at 0.40 V (just before the next track closes the switch), and prints the
pedestal at each level and the gain between them, (high sample - low sample) / 0.30 V. The offset and the
injection are common to every row of one column, so they are not counted as settling error.

These figures come from the `top_pd` testbench in the CI run of commit c37e12c, the whole circuit with
kd_core extracted, the other blocks as schematics and kd_seq as kit cells. The table was written by
`scripts/results.py figures` from that run.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| pedestal_low_mv | -3.477 | -1.408 | -1.888 | -6.575 |
| pedestal_high_mv | 1.133 | 1.358 | 1.274 | -0.5723 |
| held_gain | 1.015 | 1.009 | 1.011 | 1.020 |

At tt the held sample sits 3.5 mV under a 0.10 V input and 1.1 mV over a 0.40 V input, which gives a
gain of 1.015 from the column line to the sample. The pedestal is largest at ff_hot, 6.6 mV under a
0.10 V input, and the gain lies between 1.009 and 1.020 at the four corners. If your ADC's conversion
must be absolute, you should calibrate this offset and gain per column.

## Column line kick

During a large step the driver's input draws current through the column source, so the column line
is kicked past its new level before it settles. The settle testbench prints, for every step, the
excursion of VIN beyond the new source level in the direction of the step (`kick_STEP_mv`) and the
overshoot of the sample beyond its final value (`os_STEP_mv`). Both settle within the settling row. If
another load shares the column line, you should allow for this kick. The figures below come from the
same CI run of commit c37e12c (settle testbench, kd_core extracted).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| kick on VIN, 0.10 to 0.40 V (mV) | 58.6 | 53.1 | 54.7 | 68.4 |
| kick on VIN, 0.40 to 0.10 V (mV) | 37.9 | 30.6 | 39.7 | 46.7 |
| overshoot of the sample, 0.10 to 0.40 V (mV) | 37.3 | 7.06 | 13.9 | 59.1 |

The worst kick is 68 mV and the worst overshoot 59 mV, both at ff_hot on the 0.10 to 0.40 V step.

## Noise

The noise figure is an estimate from a small-signal `.noise` analysis of the driver in unity gain with
the sampler closed, at 1 MHz and VIN = 0.25 V. ngspice has no periodic noise analysis and its devices
are silent in transient, so the noise of the switched sample is not simulated. The driver's
input-referred density is taken with the column source resistor noiseless, and the source resistor's
own thermal noise is printed apart. The figures come from the same CI run of commit c37e12c (noise
testbench, kd_core extracted).

| figure at 1 MHz | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| driver, input-referred (nV/rtHz) | 13.4 | 11.7 | 15.6 | 14.3 |
| 10 kOhm source resistor (nV/rtHz) | 12.9 | 11.3 | 14.1 | 14.1 |

The driver misses the stretch row of 15 nV/rtHz at ss_hot only.

## Plots

The plots are made by `make plots` from a whole sign-off run (see Regenerating the figures). Each names
its run and view in its title. Every plot below except the layout and the grid comes from the same CI
run of commit c37e12c.

The 0.10 to 0.40 V step and its reverse on CS, on the transistors and on the model, at the corner of
the worst agreement (ff_hot):

![Step on transistors and model](step.png)

The loop gain at the corner of the least phase margin (ff_hot), by double injection at all five output
levels:

![Loop gain at ff_hot](loop_gain.png)

The wake-up towards 0.10 V at the corner of the slowest wake-up (ff_hot), from PD_REQ falling with the
sample preset to 0.40 V:

![Wake-up at ff_hot](wake.png)

The input offset of the 30 fixed-seed mismatch samples at tt:

![Offset histogram](offset.png)

The drawn core, kd_core, from its GDS (`make image`):

![kd_core](kd_core.png)

The model's settling error 50 ns after the edge on every step of the 64-level grid at each corner
(`make model_grid` on commit 12719f4). The diagonal holds no step:

![Model settling error on every step between codes](model_grid.png)

## Crossings

The four sign-off corners leave out some combinations that the supply, temperature and passive ranges
allow. Each block's shortest testbenches (loop, boost_loop, settle, startup, idd and pd) were run once
at those crossings with kd_core extracted and the other blocks as schematics, by `make crossings`
(which runs `signoff sim crossings/kudzu_crossings.toml loop boost_loop settle startup idd pd --corner
CORNER` for each) on commit 529aa58. The full table, with both gain rows under mismatch, is the
crossing-run table that `make crossings` writes beside this datasheet.

| crossing | settling | UGB | phase margin | DC gain | booster phase margin | PD current (85 C) | start-up |
|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 85 C, bcs | 20.1 ns | 63.1 MHz | 62.7 deg | 69.3 dB | 49.7 deg | 0.098 uA | 0.28 mV |
| ss, 1.32 V, -40 C, wcs | 30.4 ns | 117.6 MHz | 60.5 deg | 84.3 dB | 49.1 deg | 0.010 uA | 0.09 mV |
| ff, 1.32 V, -40 C, bcs | 21.3 ns | 101.1 MHz | 64.7 deg | 83.9 dB | 45.5 deg | 0.108 uA | 0.17 mV |
| ss, 1.08 V, 85 C, bcs | 21.5 ns | 58.0 MHz | 65.4 deg | 68.7 dB | 51.1 deg | 0.008 uA | 0.10 mV |
| ss, 1.08 V, -40 C, bcs | 21.3 ns | 92.2 MHz | 67.3 deg | 79.7 dB | 49.4 deg | 0.008 uA | 0.01 mV |
| ff, 1.32 V, 85 C, wcs | 31.4 ns | 71.8 MHz | 56.3 deg | 71.3 dB | 49.3 deg | 0.108 uA | 0.61 mV |

Of the specification, the rows settling, ugb, phase_margin, dc_gain, pd_current, active_current and
startup ran at the crossings, and each of them is met at every crossing. The whole-circuit, wake-up,
model, logic, offset and noise rows were not run there. The least phase margin (56.3 degrees) is at
the fast corner with wcs passives, where the Miller capacitor and the nulling resistor are both at
their high end. The least gain under mismatch is 67.6 dB (ss, 1.08 V, 85 C with bcs passives, 30
samples). The headroom of stage 1 (the project's own 30 mV rows) is short at three crossings: 25.1 mV
at ff, 1.08 V, 85 C and 26.0 mV at ss, 1.08 V, 85 C with bcs passives at the bottom of the range, and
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
(the offset and the finite gain). Note that the model settles the large step within 14 % of the
transistors but the 20 mV steps up to 27 % away from them (see Driver model), so keep that margin on
any settling figure that you take from it.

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
