# Kudzu-drive

Kudzu-drive is the column-ADC driver of an image sensor, built on IHP SG13G2 sg13_lv devices. It is a
two-stage op-amp in unity-gain feedback that settles a column step onto the ADC's 2 pF sample through a
transmission-gate switch. The first stage is a PMOS-input folded cascode whose input devices are
self-cascode composites: a triode lower device under a saturated upper device that shares its gate, the
two lower devices in one n-well tied to the tail, and each upper device in an n-well of its own tied to
its own source. The second stage is a class A NMOS common source with a cap_cmim Miller capacitor and an
rppd nulling resistor. Each NMOS folding cascode of stage 1 is regulated by a small booster that holds
its folding node at a replica level. A wide-swing cascode bias with a start-up, park switches and a small sequencer
(kd_seq) let the driver power down between rows and wake in under 200 ns.

```
         10 kOhm (bench)    stage 1                  stage 2
 column --/\/\/-- VIN --->+----------------+        +--------------+
                          | kd_core        |--O1--->| kd_stage2    |---+--- OUT ---[ kd_sampler ]--- CS
                 +- INN ->| kd_boost       |        | NMOS CS,     |   |           TG + 2 pF cap_cmim
                 |        | (F1 F2 CG1 CG2)|        | Cc + Rz      |   |             ^ TRK, TRK_N
                 |        +----------------+        +--------------+   |             |
                 +-----------------------------------------------------+         [ kd_seq ] <- CLK RST_N
                                                                                           PD_REQ TRK_REQ
  IREF 10 uA -->[ kd_bias ]-- VBN VCASN VBP VCASP VBP2     [ kd_startup ]
```

## Results

Every figure below comes from `signoff run signoff/kudzu.toml` in the clean-clone CI run of commit
c37e12c (`.ci/run`, 1085 s in all on 8 cores, the tests running beside the sign-off). kd_core is simulated as extracted from its drawn
layout (capacitance only, coupling included) and every other block as its schematic, with the kit's
ngspice models. The sign-off's own table marks these figures "on the schematic" because the other
blocks are not drawn, while the netlists of the run hold kd_core as extracted. Rows of the Verilog-A
model (view: model) take its card from block runs of those same transistors at each corner, the
sequencer's bench runs its RTL in Icarus and its flow times the routed netlist. CI repeats the run on
every landing and leaves the full table in `build/signoff/kudzu/spec/table.md`. The corners are tt
(1.20 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). A range with
a count in brackets covers fixed-seed mismatch samples.

| row | view | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| settling | extracted kd_core | at most 50 ns | 26.0 ns | 30.8 ns | 34.9 ns | 21.5 ns |
| ugb | extracted kd_core | at least 40 MHz | 79.0 MHz | 110 MHz | 61.0 MHz | 64.1 MHz |
| phase_margin | extracted kd_core | at least 55 deg | 66.4 deg | 65.0 deg | 68.4 deg | 60.7 deg |
| dc_gain | extracted kd_core | at least 66 dB | 77.2 dB | 80.2 dB | 69.5 dB | 71.9 dB |
| wake_up | extracted kd_core | at most 200 ns | 71.5 ns | 66.3 ns | 67.1 ns | 74.1 ns |
| pd_current (85 C) | extracted kd_core | at most 1 uA | 0.0283 uA | 0.00808 uA | 0.00808 uA | 0.108 uA |
| active_current | extracted kd_core | at most 1.6 mA | 0.802 mA |  |  |  |
| main_tt | extracted kd_core | at most 0.1 % | 0.00182 % |  |  |  |
| main | extracted kd_core | at most 0.1 % | 0.00182 % | 0.00127 % | 0.00207 % | 0.00115 % |
| startup | extracted kd_core | at most 5 mV | 0.146 mV | 0.00850 mV | 0.0846 mV | 0.420 mV |
| model_agreement | model | at most 15 % | 11.1 % | 3.56 % | 9.24 % | 13.2 % |
| logic_bench | RTL | at most 0 | 0 |  |  |  |
| logic_setup_slack | routed | at least 0 ns | 4.49 ns |  |  |  |
| logic_hold_slack | routed | at least 0 ns | 0.0980 ns |  |  |  |
| logic_route | routed | at most 0 | 0 |  |  |  |
| offset_sigma (stretch) | extracted kd_core | at most 4 mV | 1.03 mV (sigma of 30) |  |  |  |
| input_noise (stretch) | extracted kd_core | at most 15 nV/rtHz | 13.4 nV/rtHz | 11.7 nV/rtHz | **15.6 nV/rtHz (unmet)** | 14.3 nV/rtHz |
| headroom_bottom | extracted kd_core | at least 30 mV | 32.2 mV | 36.3 mV | 30.1 mV | **25.9 mV (unmet)** |
| headroom_top | extracted kd_core | at least 30 mV | 190 mV | **20.1 mV (unmet)** | 35.0 mV | 365 mV |
| wake_up_rising | extracted kd_core | at most 200 ns | 57.2 ns | 63.8 ns | 59.1 ns | 51.9 ns |
| pd_logic_current (85 C) | extracted kd_core | at most 10 uA | 4.56 uA | 3.91 uA | 3.91 uA | 5.72 uA |
| main_pd_request | extracted kd_core | at most 0.1 % | 0.00594 % | 0.00551 % | 0.0116 % | 0.00291 % |
| dc_gain_mismatch | extracted kd_core | at least 66 dB |  |  | 68.6 to 70.5 dB (30) | 71.2 to 72.5 dB (30) |
| dc_gain_mismatch_low_supply (VDD 1.08 V, DVDD 1.08 V) | extracted kd_core | at least 66 dB |  |  |  | 68.6 to 70.1 dB (30) |
| booster_phase_margin | extracted kd_core | at least 45 deg | 49.3 deg | 51.7 deg | 53.5 deg | 47.4 deg |
| all_code_settling | model | at most 0.1 % | 6.71e-05 % | 0.000714 % | 0.00369 % | 1.03e-06 % |
| model_small_step_agreement | model | at most 15 % | **27.1 % (unmet)** | 10.4 % | **17.6 % (unmet)** | 13.3 % |
| model_card_loop | model | at most 0 | 0 | 0 | 0 | 0 |

Every locked transistor row is met at the four corners with kd_core extracted, and so are the
sequencer's bench, slack and routing rows. The rows from `headroom_bottom` down are the project's own.
The two-stage model agrees with the transistors within 15 % on the 0.10 to 0.40 V step in both
directions at every corner (13.2 % worst, the falling step at ff_hot), and its loop-break stands
within 5 % and 3 degrees of theirs at three levels at every corner. On the 20 mV steps it misses the
project's 15 % at tt (27.1 %) and ss_hot (17.6 %), where both ring near 200 MHz at the edge of the
0.1 % band, and that row stands in `signoff/pending` with its recorded attempts. The two headroom rows miss (25.9 mV at ff_hot and 20.1 mV at
ss_cold against 30 mV) and stand in `signoff/pending` after three recorded attempts each, because no
locked row is lost there. The input noise misses its stretch row at ss_hot, which gates nothing.

The settle bench prints, for each step, the peak overshoot of the sample beyond its final value
(`os_STEP_mv`) and the excursion of VIN beyond the new source level in the direction of the step
(`kick_STEP_mv`), which is the kick that the column line sees. The worst are 59 mV and 68 mV (ff_hot), both on
the 0.10 to 0.40 V step.

The loop bench prints the saturation margin (vds - vdss) of the sinks, the folding cascodes, the upper
composite devices, the tail and the booster inputs at all five output levels (`sat_DEVICE_pLEVEL_mv`).
The core's devices are read through replicas in the bench biased from the core's node voltages,
because an extracted core renumbers its devices. The cascode under O1 runs up to 12 mV out of
saturation at ff_hot for OUT of 0.25 V and more, where its booster keeps the gain at 85 dB or more. The
`boost_loop` bench breaks each booster loop at its cascode gate with the main loop closed, and the
project row `booster_phase_margin` holds the worse of the two to 45 degrees.

The whole circuit runs in four testbenches with kd_seq as kit cells: `top` steps the input up for a
50 ns track and reads the held sample against a 200 ns reference track, `top_pd` steps it down with
PD_REQ raised in the middle of the track, and `wake` and `wake_rise` release the driver from power-down
towards each end of the range. The locked rows main_tt, main and wake_up read `top` and `wake`, and the
project rows main_pd_request and wake_up_rising hold the other two to the same limits. `top_pd` also
prints the held sample's pedestal against a 0.10 V and a 0.40 V input (`pedestal_low_mv`,
`pedestal_high_mv`) and the gain between them (`held_gain`), which the datasheet lists by corner.

The crossings of process, supply, temperature and passives that the lock corners leave out were run
once outside CI with `make crossings`, with kd_core extracted (commit 529aa58). Only the loop,
boost_loop, settle, startup, idd and pd testbenches ran there. They cover the rows settling, ugb,
phase_margin, dc_gain, pd_current, active_current and startup of the specification, which are met at
every crossing, and the project's headroom, booster and gain-under-mismatch rows. The whole-circuit,
wake-up, model, logic, offset and noise rows were not run at the crossings.
The crossing table is in the datasheet and in `doc/crossings.md`.

The sequencer kd_seq has a testbench of its own (`logic`, `scripts/logic.py` with
`benches/logic.sp`). Its RTL runs in Icarus inside ngspice through d_cosim, with the Verilog-A driver
model in unity gain and the transistor kd_sampler, and the bench checks every sequence with its
expected time: the release within three clocks of PD_REQ falling, RDY 16 clocks after PD falls and
within 200 ns of PD_REQ falling, TRK following
TRK_REQ while released, the park deferred during a track and the 16-clock hold, PD_REQ and RST_N raised
in the middle of a track, and PD_REQ toggled faster than the hold. An Icarus reset test
(`benches/kd_seq_reset.sv`) holds RST_N low from power-up with every input at 0, 1 and X in turn, on the
RTL and on the synthesised netlist, and fails on any unknown output. The `flow` bench
(`scripts/flow.py`) runs the stock OpenROAD flow for ihp-sg13g2 on kd_seq with a 10 ns clock, the slow
and fast corners and a 5 % derate, and times the routed result, the clock gate through clock-tree
synthesis included.

While the driver is parked and idle, the kit's clock gate (sg13g2_lgcp_1) stops the clock of every
flop but the two synchroniser flops. The gate is open while the driver is released, while the
synchronised release request is high, while a hold is counting and while RDY's flag is still set, so
that the flag is cleared before the clock stops. The logic bench runs the gate as a latch and AND in the
RTL and checks RDY 16 clocks after every release over park and wake cycles. The testbenches feed their
stimulus buffers from a supply of their own, so the `pd` bench's `dvdd_pd_ua` is the sequencer's current
alone, and the project row `pd_logic_current` holds it to 10 uA at 85 C.

The driver model (`model/kd_driver.va`) is built as the circuit is, a two-stage macromodel with a
tanh-limited stage 1 with its own pole pair and slew limit into O1, an EKV output device against the
load current, Cc with Rz, and the input capacitances that kick the column line. The `model` bench
(`scripts/model_bench.py`) takes every value of its card at each corner from block runs of the
transistors (stage 1 with kd_core extracted, kd_boost and the real bias; stage 2 with O1 and OUT held),
never from the steps that judge it. It then runs the model's loop-break beside the transistors' at
OUT = 0.10, 0.25 and 0.40 V, and the project row `model_card_loop` holds the card to a crossover within
5 % and a margin within 3 degrees of theirs at each level. Both then take the 0.10 to 0.40 V step and
the 20 mV steps at 0.10, 0.25 and 0.40 V, each both ways (rows model_agreement and
model_small_step_agreement), and the model runs the 240 steps between 16 levels of the code grid
(`code_err_pct`). `make model_grid` runs all 4032 steps of the 64-level grid at each corner and writes
`doc/model_grid.md` and `doc/model_grid.csv`, and `make model_card` writes the card of tt into
`model/kd_typical.card`, which the logic bench and your own decks include. `doc/model.md` describes the
model and its bench.

Four faults are planted, each a patch in `tests/faults/` that the sign-off applies to a copy.
`no_nulling_resistor` leaves Rz out of kd_stage2, and phase_margin catches it. `miller_cap_doubled`
draws the Miller capacitor at twice its size, which the model's card carries into the all-code figure,
and all_code_settling catches it. `park_not_deferred` lets PD follow the synchronised request during a
track, and logic_bench catches it. `dropped_well_tie` (`signoff/kudzu_core.toml`) drops the metal tie
of one upper composite device's well to its source in the layout script, and LVS catches it. The CI
run above caught all four.

## Drawn core

kd_core is drawn by `layout/kd_core.py`, which places the kit's SG13_dev PCells one at a time and
writes `build/layout/kd_core.gds`. The lower devices of both composites are interdigitated ABBA in one
n-well on T. Each upper device is split over two wells of its own, placed crosswise about the centre
so that the pair is common-centroid, and each of those wells is tied to its device's source with
metal. The sinks are interdigitated over two mirrored rows with shorted dummies at the row ends, the
folding cascodes sit side by side in the row above them, and the tail flanks the pair in two halves.
The mirror and its cascodes share one well at the top in the order ABBAABBAAB with dummies at the row
ends, which leaves their centroids 0.2 finger pitches apart, because five fingers each cannot be
placed symmetrically in one row. Substrate ties ring the NMOS, the core has one VSS, and every port is
labelled on metal in the top cell.

![kd_core](doc/kd_core.png)

The core is 58.9 by 56.8 um (3349 um2). In the CI run above it passes the kit's DRC with no error and
matches `cells/kd_core.spice` in LVS (`signoff run signoff/kudzu_core.toml`). `make layout` also
measures LU.b and the wide-metal spacing on the GDS (`layout/rules.py`) and keeps no layout that
breaks either. The farthest N+ lies 9.2 um from a substrate tie, against 20 um. The kit's main DRC
deck that the sign-off runs executes LU.b and the wide-line spacing rules M1.e and M1.f to M5.e and
M5.f as well (its logs in `build/signoff/kudzu_core/drc`), while its extra deck holds neither, so the
project's own measure runs beside the kit's check and does not stand in for it.

`signoff/kudzu_core.toml` holds the core to its own row, the input transconductance on the extracted
core, at least 0.75 mS at every corner of that file. Its bench (`benches/core_gm.sp`) attaches the
kd_boost schematic on F1, F2, CG1 and CG2 and makes VBP, VBN and VCASP from bench currents into
diode-connected kit devices. The row gives 0.97 mS at tt, 1.12 mS at ss_cold and 0.88 mS at ff_hot.
kd_boost has no layout yet, so the sign-off counts the row as met on a schematic only, and the run ends
SIGNOFF OPEN with the row in `signoff/pending`.

The extracted wiring (`make wiring`, which `.ci/run` prints) is far above the loads that the schematic
carried on the folding nodes, the mirror gate and the pair's inner nodes. Most of it is the coupling
between the PCells' own source and drain strips and to the gates beside them, which no routing can
remove at these finger counts.

| net | extracted wiring | schematic wire load |
|---|---|---|
| F1, F2 | 43.8, 45.5 fF | 5 fF each (kd_opamp) |
| CG1, CG2 | 7.0, 7.0 fF | 5 fF each (kd_opamp) |
| G | 20.5 fF | 5 fF |
| O1 | 14.0 fF | 20 fF (10 in kd_core, 10 in kd_opamp) |
| T | 51.4 fF | 10 fF |
| XP, XN | 38.5, 38.6 fF | 5 fF each |

The phase margin is therefore budgeted from the extracted figures. The table compares the CI run above
with the same tree simulated with kd_core as its schematic (`signoff sim signoff/kudzu.toml loop
settle --schematic --samples 0 --corner CORNER`), which no longer carries the core's own wire loads.

| corner | phase margin | UGB | DC gain | settling |
|---|---|---|---|---|
| tt | 66.4 deg (67.7) | 79.0 MHz (74.1) | 77.2 dB (77.2) | 26.0 ns (25.1) |
| ss_cold | 65.0 deg (68.3) | 110.1 MHz (100.4) | 80.2 dB (80.2) | 30.8 ns (29.9) |
| ss_hot | 68.4 deg (70.0) | 61.0 MHz (58.4) | 69.5 dB (69.5) | 34.9 ns (34.0) |
| ff_hot | 60.7 deg (61.0) | 64.1 MHz (61.5) | 71.9 dB (71.9) | 21.5 ns (18.9) |

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its d_cosim code model, Yosys with
read_slang, OpenVAF (for the Verilog-A model), Icarus Verilog 13 with its shared library (for d_cosim
and the reset test), OpenROAD with its stock flow under `$FLOW_HOME` (platform ihp-sg13g2), KLayout with
its Python module, Magic and Netgen (which the sign-off uses to extract and match the drawn core),
Python 3 with NumPy, pytest and matplotlib, and `signoff`, the project's sign-off command. Only a run
whose last line is SIGNOFF PASS is signed off. While rows are pending a run ends SIGNOFF OPEN.

Build the sequencer netlist and run the whole circuit at the typical corner, which prints its figures.
It runs kd_top with kd_seq as kit cells in two testbenches: `top` steps the input up for a 50 ns
track and holds it against a 200 ns reference track, and `top_pd` steps it down with PD_REQ raised in the
middle of the track. Each held sample is read 155 ns after TRK falls.

```
make main
```

Run the tests and the whole sign-off on every configuration in `signoff/`, which prints the time that
each configuration took. The tests run in the background beside the sign-off, because the sequencer's
transistor-level smoke deck alone takes three to four minutes, and their log is printed at the end:

```
make test
```

CI runs `.ci/run`, which installs what it needs, builds everything from source and then runs `make test`.

Run the sequencer's testbench and its flow, or the model bench at one corner, while you work:

```
make logic
signoff sim signoff/kudzu.toml model --corner tt
```

Run the model on every step of the 64-level grid at each corner and rewrite `doc/model_grid.md` and
`doc/model_grid.csv` (about 12 minutes, two corners at a time). Commit them with the tree that made
them, because they name its commit:

```
make model_grid
```

Write the typical card again from the model bench at tt (commit it with the tree that made it, because
it names its commit):

```
make model_card
```

Run the crossings outside CI and rewrite `doc/crossings.md`, failures included. The run takes about
30 minutes on 8 cores with seven jobs, mostly in the 60 mismatch samples of the loop bench at each
crossing. Commit the table with the tree that made it, because it names its commit:

```
make crossings CROSSING_JOBS=7
```

Print the results table of the datasheet and redraw its plots from the whole run in
`build/signoff/kudzu`, which `make test` leaves. Name the run, because the table and every plot
carry that name. The plots of the model need a run with the model bench.

```
make -s results RUN_NAME="the CI run of commit abc1234"
make plots RUN_NAME="the CI run of commit abc1234"
```

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | one hand-written subcircuit a block, with the reason for each size beside the device; kd_opamp and kd_top are the levels |
| rtl/ | kd_seq in SystemVerilog |
| model/ | the driver's Verilog-A model |
| flow/ | the OpenROAD flow settings and the timing report script for kd_seq |
| layout/ | the script that draws kd_core from the kit's PCells, its rule measures and its picture |
| scripts/ | sequencer synthesis and its SPICE writer, waveform measurements, the model bench and its grid, the logic bench and the flow, crossing runs, extracted wiring, the datasheet's results table and plots |
| benches/ | ngspice testbenches, one a bench of `signoff/kudzu.toml` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, kept out of signoff/ so that CI does not run it |
| tests/ | pytest tests of the scripts, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet with its plots, the model's description and grid table, design review, design failures and the crossing table |
