# Kudzu-drive

Kudzu-drive is the column-ADC driver of an image sensor, built on IHP SG13G2 sg13_lv devices. It is a
two-stage op-amp in unity-gain feedback that settles a column step onto the ADC's 2 pF sample through a
transmission-gate switch. The first stage is a PMOS-input folded cascode whose input devices are
self-cascode composites: a triode lower device under a saturated upper device that shares its gate, the
two lower devices in one n-well tied to the tail, and each upper device in an n-well of its own tied to
its own source. The second stage is a class A NMOS common source with a cap_cmim Miller capacitor and an
rppd nulling resistor. Each NMOS folding cascode of stage 1 is regulated by a small booster that holds
its folding node at a replica level. A wide-swing cascode bias with a start-up, park switches and a small sequencer
(kd_seq) let the driver power down between rows and wake in under 200 ns. The folded cascode is drawn
whole from the kit's PCells: the matched core (kd_core) and its boosters (kd_boost) are laid out, pass
the kit's DRC and LVS, and every testbench simulates them as extracted.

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

Every figure below comes from the clean-clone CI run of commit a822a92 (`.ci/run` with an empty
HOME, 1282 s in all on 8 cores, of which the driver's sign-off `signoff run signoff/kudzu.toml` took
1079 s with the tests and the 3.3 V variant's sign-off running beside it). kd_core and kd_boost are
simulated as extracted from their drawn layouts (capacitance only, coupling included) and every other
block as its schematic, with the kit's ngspice models. The sign-off's own table marks these figures
"on the schematic" because kd_stage2, kd_bias and kd_startup are not drawn yet, while the netlists of
the run hold both drawn blocks as extracted. Rows of the Verilog-A model take its card from block runs
of those same transistors at each corner and compare it with them. The sequencer's bench runs its RTL
in Icarus and its flow times the routed netlist. CI repeats the run on every landing and leaves the
full table in `build/signoff/kudzu/spec/table.md`. The corners are tt (1.20 V, 27 C), ss_cold (1.08 V,
-40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). A range with a count in brackets covers
fixed-seed mismatch samples.

The five whole-circuit decks (top, top_pd, wake, wake_rise and pd) run at a relative tolerance of 1e-3,
which about halves their time, so that CI stays within 25 minutes with the 3.3 V variant beside the
driver. Against the clean-clone CI run of commit 1606745 at 1e-4, this moved main_pd_request at ff_hot
from 0.0247 to 0.00438 % and wake_up_rising at ff_hot from 43.8 to 48.5 ns, and every other
whole-circuit figure by less (`doc/failures.md`, CI over its 25 minutes). With the 3.3 V variant beside
the driver, four clean-clone CI runs took 1459 s (commit c7f40fa), 1561 s and 1386 s (both of commit
84211a1) and 1504 s (commit 0d530b3), of which the driver's sign-off took 1247, 1328, 1184 and 1281 s,
so two of the four went over 25 minutes, by 61 and 4 s. With the loop bench reading its saturation
margins from the first ac's operating point and skipping a direct Newton solve that never converges
there, the clean-clone CI runs of commits 250bf9d and a822a92 took 1288 s and 1282 s (the driver's
sign-off 1103 and 1079 s), the first with the driver's table unchanged. The clean-clone CI run of
commit 2cdade3, with every figure of the driver's and the variant's tables the same, took 1959 s (the
driver's sign-off 1654 s) on a machine that ran that run's loop bench tt deck alone in 39.0 s, against
23.5 s for the same bench and cells in the trial of commit 250bf9d (`doc/failures.md`), so CI is over its 25 minutes there (`ci_time` in `signoff/pending`).

| row | view | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| settling | extracted kd_core and kd_boost | at most 50 ns | 26.2 ns | 30.9 ns | 34.9 ns | 18.1 ns |
| ugb | extracted kd_core and kd_boost | at least 40 MHz | 77.6 MHz | 108 MHz | 60.2 MHz | 63.4 MHz |
| phase_margin | extracted kd_core and kd_boost | at least 55 deg | 71.2 deg | 70.4 deg | 73.3 deg | 65.2 deg |
| dc_gain | extracted kd_core and kd_boost | at least 66 dB | 76.1 dB | 79.6 dB | 68.9 dB | 70.5 dB |
| wake_up | extracted kd_core and kd_boost | at most 200 ns | 72.7 ns | 67.5 ns | 68.7 ns | 75.7 ns |
| pd_current (85 C) | extracted kd_core and kd_boost | at most 1 uA | 0.0295 uA | 0.00843 uA | 0.00843 uA | 0.112 uA |
| active_current | extracted kd_core and kd_boost | at most 1.6 mA | 0.844 mA |  |  |  |
| main_tt | extracted kd_core and kd_boost | at most 0.1 % | 0.00112 % |  |  |  |
| main | extracted kd_core and kd_boost | at most 0.1 % | 0.00112 % | 0.00107 % | 0.00165 % | 0.000726 % |
| startup | extracted kd_core and kd_boost | at most 5 mV | 0.161 mV | 0.00860 mV | 0.0898 mV | 0.451 mV |
| model_agreement | model (against extracted kd_core and kd_boost) | at most 15 % | 14.1 % | 3.77 % | 4.95 % | 12.1 % |
| logic_bench | RTL | at most 0 | 0 |  |  |  |
| logic_setup_slack | routed | at least 0 ns | 4.47 ns |  |  |  |
| logic_hold_slack | routed | at least 0 ns | 0.0956 ns |  |  |  |
| logic_route | routed | at most 0 | 0 |  |  |  |
| offset_sigma (stretch) | extracted kd_core and kd_boost | at most 4 mV | 1.18 mV (sigma of 30) |  |  |  |
| input_noise (stretch) | extracted kd_core and kd_boost | at most 15 nV/rtHz | 13.4 nV/rtHz | 11.7 nV/rtHz | **15.6 nV/rtHz (unmet)** | 14.3 nV/rtHz |
| headroom_bottom | extracted kd_core and kd_boost | at least 30 mV | 32.1 mV | 36.8 mV | 30.1 mV | **26.6 mV (unmet)** |
| headroom_top | extracted kd_core and kd_boost | at least 30 mV | 190 mV | **20.1 mV (unmet)** | 35.0 mV | 365 mV |
| wake_up_rising | extracted kd_core and kd_boost | at most 200 ns | 54.7 ns | 62.6 ns | 57.5 ns | 48.5 ns |
| pd_logic_current (85 C) | extracted kd_core and kd_boost | at most 10 uA | 5.84 uA | 5.00 uA | 5.00 uA | 7.66 uA |
| main_pd_request | extracted kd_core and kd_boost | at most 0.1 % | 0.00388 % | 0.00372 % | 0.00975 % | 0.00438 % |
| dc_gain_mismatch | extracted kd_core and kd_boost | at least 66 dB |  |  | 67.9 to 69.4 dB (30) | 69.8 to 71.0 dB (30) |
| dc_gain_mismatch_low_supply (VDD 1.08 V, DVDD 1.08 V) | extracted kd_core and kd_boost | at least 66 dB |  |  |  | 67.6 to 68.8 dB (30) |
| booster_phase_margin | extracted kd_core and kd_boost | at least 45 deg | 49.0 deg | 49.8 deg | 52.4 deg | 49.9 deg |
| booster_crossover | extracted kd_core and kd_boost | at least 1.5 | 1.88 | 1.68 | 1.80 | 1.88 |
| all_code_settling | model (against extracted kd_core and kd_boost) | at most 0.1 % | below 0.01 % | below 0.01 % | below 0.01 % | below 0.01 % |
| model_small_step_agreement | model (against extracted kd_core and kd_boost) | at most 15 % | **24.6 % (unmet)** | 5.37 % | 3.17 % | **31.5 % (unmet)** |
| model_card_loop | model (against extracted kd_core and kd_boost) | at most 0 | 0 | 0 | 0 | 0 |

Every locked transistor row is met at the four corners with kd_core and kd_boost extracted, and so
are the sequencer's bench, slack and routing rows. The rows from `headroom_bottom` down are the
project's own. The figures of all_code_settling lie between 5e-7 and 0.0037 %, below what the solver
resolves with its relative tolerance of 1e-4 on a 0.1 to 0.4 V sample, so they say only that the row
is met.

The two-stage model meets the locked row model_agreement at every corner, with 14.1 % at tt its
closest. It missed at tt with 15.9 % (model bench in `make test` on commit aabdd80, kd_core and
kd_boost extracted) after kd_boost was drawn and its loops made faster, which took the transistors'
rising 0.10 to 0.40 V step at tt from 18.6 to 17.0 ns; its input capacitances and
lead are now fitted over the crossover to twice it, where a step rings, and not at the crossover alone
(`doc/failures.md`, fourth attempt). The model's loop-break stands within 2 % and 1.3 degrees of the
transistors' at three levels at every corner (row model_card_loop), but its closed loop still passes more of the source than theirs near twice the crossover (0.77 against 0.72 of the source at 196 MHz, OUT = 0.40 V, tt; an AC run of the model bench's step decks outside the benches, with the card of the clean-clone CI run of commit a822a92), which sets the 20 mV steps at tt (24.6 %) and ff_hot
(31.5 %) against the project's 15 %. The two headroom rows miss (26.6 mV at ff_hot and 20.1 mV at
ss_cold against 30 mV) and stand in `signoff/pending` after three recorded attempts each, because no
locked row is lost there. The input noise misses its stretch row at ss_hot, and at 85 C also
with typical transistors at 1.08 V and with slow transistors at 1.32 V; a stretch row gates nothing.

The settle bench prints, for each step, the peak overshoot of the sample beyond its final value
(`os_STEP_mv`) and the excursion of VIN beyond the new source level in the direction of the step
(`kick_STEP_mv`), which is the kick that the column line sees. The worst are 53 mV and 68 mV (ff_hot),
both on the 0.10 to 0.40 V step.

The loop bench prints the saturation margin (vds - vdss) of the sinks, the folding cascodes, the upper
composite devices, the tail and the booster inputs at all five output levels (`sat_DEVICE_pLEVEL_mv`).
The devices of both drawn blocks are read through replicas in the bench biased from their node
voltages, because an extracted block renumbers its devices. The cascode under O1 runs up to 11 mV out
of saturation at ff_hot for OUT = 0.40 V, where its booster keeps the gain at 86 dB. The `boost_loop`
bench breaks each booster loop at its cascode gate with the main loop closed. The project row
`booster_phase_margin` holds the worse of the two to 45 degrees (49.0 degrees worst), and
`booster_crossover` holds each booster's crossover to at least 1.5 times the main loop's at the same
level (1.68 worst, ss_cold), so that the boosters do not ring after a large step. Drawing kd_boost
moved the worst settling time from 34.91 to 34.94 ns (ss_hot), and its first drawn sizes gave the same
34.94 ns, so the 0.03 ns comes with its wiring and not with the faster loops. That step's last 0.1 % is
the 10 kOhm column source recharging the kicked input, not a booster doublet.

The whole circuit runs in four testbenches with kd_seq as kit cells: `top` steps the input up for a
50 ns track and reads the held sample against a 200 ns reference track, `top_pd` steps it down with
PD_REQ raised in the middle of the track, and `wake` and `wake_rise` release the driver from power-down
towards each end of the range. The locked rows main_tt, main and wake_up read `top` and `wake`, and the
project rows main_pd_request and wake_up_rising hold the other two to the same limits. `top_pd` also
prints the held sample's pedestal against a 0.10 V and a 0.40 V input (`pedestal_low_mv`,
`pedestal_high_mv`) and the gain between them (`held_gain`), which the datasheet lists by corner. Note
that the held-sample errors of `top_pd` (0.005 to 0.025 %) are within a factor of four of what the
solver resolves there, because its reference level moves by about 0.1 mV between relative tolerances of
1e-4 and 1e-5.

The crossings of process, supply, temperature and passives that the lock corners leave out were run
once outside CI with `make crossings`, with kd_core and kd_boost extracted and the routed sequencer in
the pd testbench (commit b94dbc9). Only the loop, boost_loop, settle, startup, idd and pd testbenches
ran there. They cover the rows settling, ugb, phase_margin, dc_gain, pd_current, active_current and
startup of the specification, which are met at every crossing, and the project's headroom, booster,
parked-logic and gain-under-mismatch rows, of which only the headroom rows miss (at three crossings).
The whole-circuit, wake-up, model, logic, offset and noise rows were not run at the crossings. The
crossing table is in the datasheet and in `doc/crossings.md`.

## Sequencer

The sequencer kd_seq has a testbench of its own (`logic`, `scripts/logic.py` with
`benches/logic.sp`). Its RTL runs in Icarus inside ngspice through d_cosim, with the Verilog-A driver
model in unity gain and the transistor kd_sampler, and the bench checks every sequence with its
expected time: the release within three clocks of PD_REQ falling, RDY 16 clocks after PD falls and
within 200 ns of PD_REQ falling, TRK following TRK_REQ while released, the park deferred during a track
and the 16-clock hold, PD_REQ and RST_N raised in the middle of a track, and PD_REQ toggled faster than
the hold. An Icarus reset test (`benches/kd_seq_reset.sv`) holds RST_N low from power-up with every
input at 0, 1 and X in turn, on the RTL and on the synthesised netlist, and fails on any unknown output.

The stock OpenROAD flow for ihp-sg13g2 runs as a build step (`make routed`, about 40 s, part of
`make all`) with a 10 ns clock, the slow and fast corners and a 5 % derate. The `flow` bench
(`scripts/flow.py`) times its routed result without running it again, refuses results that were built
from other sources than the current RTL and flow settings, and fails on any unconstrained endpoint. The
routed netlist is read back through Yosys and written as SPICE with each net's SPEF capacitance lumped
to VSS (`build/rtl/kd_seq_routed.spice`, not committed).

While the driver is parked and idle, two of the kit's clock gates (sg13g2_lgcp_1) stop the clock of
every flop but the two synchroniser flops. One gate clocks the hold counter and the run flag, the other
the RDY counter and its flag, six flops each, because one gate cannot drive twelve flops within the
library's fanout limit of 8. The gates are open while the driver is released, while the synchronised
release request is high, while a hold is counting and while RDY's flag is still set, so that the flag
is cleared before the clock stops. Clock-tree synthesis builds trees only under the two gates, so CLK
drives the two synchroniser flops and the two gates directly, and hold repair pads the synchroniser's
path (hold slack 0.096 ns in the run above). The logic bench runs the gates as a latch and AND in the RTL and checks RDY
16 clocks after every release over park and wake cycles.

The `pd` bench holds the routed sequencer, the only row that depends on the clock tree. It measures
the parked VDD current from reset at both input levels, then releases the driver, tracks, raises
PD_REQ during the hold and parks, and takes the parked DVDD current from reset and after that park. It
prints no parked figure when DVDD draws less than 20 uA while awake or when PD did not follow the
sequence. The testbenches feed their stimulus buffers from a supply of their own, so `dvdd_pd_ua` is
the sequencer's current alone, and the project row `pd_logic_current` holds it to 10 uA at 85 C. It is
5.77 uA at tt and 7.39 uA at ff_hot. With the clock stopped the routed sequencer draws 0.12 uA at tt,
so nearly all of the parked current is the clock inside the four cells that CLK still reaches (a
scratch run of the sequencer alone at tt and 85 C, outside the benches). The other whole-circuit
benches keep the synthesised netlist of the same RTL, because `top` on the routed one took 8 minutes at
ss_cold against 4.5 minutes (a trial run of a scratch copy of the deck, outside the benches).

## Driver model

The driver model (`model/kd_driver.va`) is built as the circuit is, a two-stage macromodel with a
tanh-limited stage 1 with its own pole pair and slew limit into O1, an EKV output device against the
load current, Cc with Rz, and the input capacitances that kick the column line. The `model` bench
(`scripts/model_bench.py`) takes every value of its card at each corner from block runs of the
transistors (stage 1 with kd_core and kd_boost extracted and the real bias; stage 2 with O1 and OUT
held), never from the steps that judge it. Stage 1's transconductance comes from a run that drives the
inputs apart, its outward slews from steps that start with the inputs equal, and its return slews from
a run in which INN follows INP at the slew that Cc allows. The bench replays these stage-1 runs through
the model's own stage 1 (the model compiled with O1 brought out) and prints each rms error
(`replay_steps_rms_pct`, `replay_ramped_rms_pct`). It then runs the model's loop-break beside the
transistors' at OUT = 0.10, 0.25 and 0.40 V, and the project row `model_card_loop` holds the card to a
crossover within 5 % and a margin within 3 degrees of theirs at each level. Both then take the 0.10 to
0.40 V step and the 20 mV steps at 0.10, 0.25 and 0.40 V, each both ways (rows model_agreement and
model_small_step_agreement), and the model runs the 240 steps between 16 levels of the code grid
(`code_err_pct`). `make model_grid` runs all 4032 steps of the 64-level grid at each corner and writes
`doc/model_grid.md` and `doc/model_grid.csv`, and `make model_card` writes the card of tt into
`model/kd_typical.card`, which the logic bench and your own decks include. `doc/model.md` describes the
model and its bench.

## Planted faults

Four faults are planted, each a patch in `tests/faults/` that the sign-off applies to a copy.
`no_nulling_resistor` leaves Rz out of kd_stage2, and phase_margin catches it. `miller_cap_doubled`
draws the Miller capacitor at twice its size, which the model's card carries into the all-code figure,
and all_code_settling catches it. `park_not_deferred` lets PD follow the synchronised request during a
track, and logic_bench catches it. `dropped_well_tie` (`signoff/kudzu_core.toml`) drops the metal tie
of one upper composite device's well to its source in the layout script, and LVS catches it. The run
above caught all four.

## Drawn blocks

kd_core and kd_boost are drawn by `layout/kd_core.py` and `layout/kd_boost.py`, which place the kit's
SG13_dev PCells one at a time through the drawing class in `layout/draw.py` and write
`build/layout/kd_core.gds` and `build/layout/kd_boost.gds`. `make layout` measures LU.b and the
wide-metal spacing on each GDS (`layout/rules.py`) and keeps no layout that breaks either. The kit's
main DRC deck that the sign-off runs executes LU.b and the wide-line spacing rules M1.e and M1.f to
M5.e and M5.f as well (its logs in `build/signoff/kudzu_core/drc`), while its extra deck holds
neither, so the project's own measure runs beside the kit's check and does not stand in for it.

In kd_core the lower devices of both composites are interdigitated ABBA in one n-well on T. Each upper
device is split over two wells of its own, placed crosswise about the centre so that the pair is
common-centroid, and each of those wells is tied to its device's source with metal. The sinks are
interdigitated over two mirrored rows with shorted dummies at the row ends, and the folding cascodes
are interdigitated ABBA in six-finger units in the row above them. The tail flanks the pair in two
halves. The mirror and its cascodes each form one row ABBA of two-finger units with a dummy at each
end, four fingers a device, so that the centroids of both sides coincide in every row. Substrate ties
ring the NMOS, the core has one VSS, and every port is labelled on metal in the top cell. The core is
58.9 by 59.8 um (3526 um2, the area that the sign-off measures), and its farthest N+ lies 9.2 um from a substrate tie, against 20 um.

![kd_core](doc/kd_core.png)

In kd_boost each booster's input pair is interdigitated ABBA in one PMOS row, with the tails at the
row ends and the REF devices in the middle. The two mirror loads of each booster are interdigitated
ABBA in two-unit devices with shorted dummies at the row ends, the REF NMOS devices sit between the
park switches, and the two 63 fF cap_cmim sit above, each at its own cascode-gate end. The block is
41.7 by 28.1 um, and its farthest N+ lies 5.5 um from a substrate tie.

![kd_boost](doc/kd_boost.png)

Each drawn block has a sign-off configuration of kind analog with DRC, LVS and one row of its own.
`signoff/kudzu_core.toml` holds the extracted core's input transconductance with the extracted kd_boost
attached, at least 0.75 mS (0.97 mS at tt, 1.11 mS at ss_cold and 0.88 mS at ff_hot).
`signoff/kudzu_boost.toml` holds the DC gain of the worse booster from its folding node to its cascode
gate, with both blocks extracted and the folding nodes moved only by the core's own devices, at least
20 dB (24.2 dB at tt, 23.6 dB at ss_cold and 24.2 dB at ff_hot). The 20 dB follows from the open-loop
gain of 48 dB without boosting and 69.5 dB with it, which puts the locked 66 dB at about 19 dB of
booster gain. Both benches make VBP, VBN and VCASP from bench currents into diode-connected kit
devices. In the run above both configurations end SIGNOFF PASS.

The extracted wiring (`make wiring` on commit aabdd80, which `.ci/run` prints) is far above the loads that the
schematics carried on the folding nodes, the mirror gate and the pair's inner nodes. Most of it is the
coupling between the PCells' own source and drain strips and to the gates beside them, which no routing
can remove at these finger counts.

| net | kd_core | kd_boost | both blocks | schematic wire load |
|---|---|---|---|---|
| F1, F2 | 47.0, 47.3 fF | 4.6, 4.6 fF | 51.6, 51.9 fF | 5 fF each (kd_opamp) |
| CG1, CG2 | 9.2, 7.9 fF | 11.5, 11.0 fF | 20.6, 18.9 fF | 5 fF each (kd_opamp) |
| G | 19.5 fF | | | 5 fF |
| O1 | 13.7 fF | | | 20 fF (10 in kd_core, 10 in kd_opamp) |
| T | 51.4 fF | | | 10 fF |
| XP, XN | 38.5, 38.6 fF | | | 5 fF each |
| BT1, BT2 | | 7.7, 7.7 fF | | 3 fF each |
| BD1, BD2 | | 10.0, 9.5 fF | | 3 fF each |
| REF, RG | | 11.9, 9.8 fF | | 5, 3 fF |

The phase margin is therefore budgeted from the extracted figures. The table compares the run above
with the same tree simulated with both blocks as their schematics (`signoff sim signoff/kudzu.toml
loop settle --schematic --samples 0 --corner CORNER`), which no longer carry their own wire loads.

| corner | phase margin | UGB | DC gain | settling |
|---|---|---|---|---|
| tt | 71.2 deg (71.5) | 77.6 MHz (73.1) | 76.1 dB (76.1) | 26.2 ns (24.9) |
| ss_cold | 70.4 deg (72.6) | 108.4 MHz (99.0) | 79.6 dB (79.6) | 30.9 ns (29.9) |
| ss_hot | 73.3 deg (74.1) | 60.2 MHz (57.7) | 68.9 dB (68.9) | 34.9 ns (34.0) |
| ff_hot | 65.2 deg (64.7) | 63.4 MHz (60.9) | 70.5 dB (70.5) | 18.1 ns (15.6) |

The figures in brackets are the schematics' (`signoff sim` of both benches at each corner on commit
aabdd80 with `--schematic --samples 0`). The drawn blocks cost at most 2.2 degrees of phase margin and
add 0.9 to 2.5 ns of settling, while their wiring raises the crossover by 4 to 10 %.

## The 3.3 V variant (kudzu-drive hv)

Kudzu-drive hv is the same column driver for sensors whose pixel array and column lines run at 3.3 V.
It is built from sg13_hv devices on an analog supply VDDH of 3.0 to 3.6 V and buffers a column range of
0.30 to 1.70 V onto the ADC's 2 pF sample, held to the 1.2 V driver's rows with the same limits. Stage 1
is a folded cascode with an hv PMOS tail, two hv self-cascode composites (each upper device in an n-well
of its own tied to its source), plain NMOS folding cascodes, since the gain row needs no boosters, and
a wide-swing PMOS mirror. Stage 2 is an hv NMOS common source with an hv PMOS load, a cap_cmim Miller
capacitor and an rppd nulling resistor. The sequencer kd_seq is the 1.2 V driver's, unchanged, on its
own logic supply DVDD of 1.08 to 1.32 V. Two level shifters (kdh_ls) carry its PD and TRK up to VDDH,
and the sampler's two gates both come from the TRK shifter through matched hv inverters, so that their
edges stay together. Every block is a hand-written schematic in `cells/hv/`. None is drawn yet and the
model has no hv card; both stand in `signoff/pending`.

```
         10 kOhm (bench)    stage 1                  stage 2
 column --/\/\/-- VIN --->+----------------+        +--------------+
                          | kdh_core       |--O1--->| kdh_stage2   |---+--- OUT ---[ kdh_sampler ]--- CS
                 +- INN ->| hv composite   |        | hv NMOS CS,  |   |           hv TG + 2 pF cap_cmim
                 |        | PMOS pair,     |        | Cc + Rz      |   |               ^ TRK, TRK_N (VDDH)
                 |        | folded cascode |        +--------------+   |               |
                 |        +----------------+                           |          [ kdh_ls ]
                 +-----------------------------------------------------+               ^ TRK (DVDD)
                                                                                        |
  IREF 10 uA -->[ kdh_bias ]-- VBN VCASN VBP VCASP   [ kdh_startup ]           [ kd_seq ] on DVDD <- CLK RST_N
                                                                                        | PD (DVDD)   PD_REQ TRK_REQ
                  PD (VDDH) to every block of the driver <------------------- [ kdh_ls ]
```

Every figure below comes from the clean-clone CI run of commit c7f40fa (`.ci/run` with an empty HOME,
`signoff run signoff/kudzu_hv.toml` inside `make test`; the run of commit 1606745 gave the same
figures), with every block simulated as its schematic and the kit's ngspice models. That run ends SIGNOFF PASS on this configuration, with the unmet
input-noise stretch row as a note. A row with a single figure is taken at tt alone, and the level
shifter's rows at the supply crossings.

| row | view | limit | tt | ss_cold | ss_hot | ff_hot | supply crossings |
|---|---|---|---|---|---|---|---|
| main_tt | schematic | at most 0.1 % | 0.00466 % |  |  |  |  |
| main | schematic | at most 0.1 % | 0.00466 % | 0.00306 % | 0.0197 % | 0.00733 % |  |
| main_pd_request | schematic | at most 0.1 % | 0.0287 % | 0.0372 % | 0.0148 % | 0.0101 % |  |
| pd_current (85 C) | schematic | at most 1 uA | 0.0176 uA | 0.0209 uA | 0.0209 uA | 0.0284 uA |  |
| wake_up | schematic | at most 200 ns | 64.5 ns | 66.5 ns | 68.0 ns | 66.9 ns |  |
| wake_up_rising | schematic | at most 200 ns | 72.8 ns | 76.5 ns | 83.8 ns | 71.0 ns |  |
| settling | schematic | at most 50 ns | 38.0 ns | 34.1 ns | 42.8 ns | 39.9 ns |  |
| ugb | schematic | at least 40 MHz | 72.5 MHz | 78.7 MHz | 61.4 MHz | 67.4 MHz |  |
| phase_margin | schematic | at least 55 deg | 72.7 deg | 77.5 deg | 78.0 deg | 65.9 deg |  |
| dc_gain | schematic | at least 66 dB | 82.9 dB | 83.1 dB | 81.4 dB | 81.0 dB |  |
| active_current | schematic | at most 1.6 mA | 1.06 mA |  |  |  |  |
| startup | schematic | at most 5 mV | 2.87 mV | 2.32 mV | 2.31 mV | 3.59 mV |  |
| ls_flip | schematic | at least 4 |  |  |  |  | 4.00 at ls_flip |
| ls_delay | schematic | at most 2 ns |  |  |  |  | 0.611 ns at ls_delay |
| sampler_skew | schematic | at most 0.2 ns | 0.0272 ns | 0.0133 ns | 0.0139 ns | 0.0224 ns | 0.0460 ns at ls_flip, 0.0346 ns at ls_delay |
| offset_sigma (stretch) | schematic | at most 4 mV | 3.79 mV (sigma of 30) |  |  |  |  |
| input_noise (stretch) | schematic | at most 15 nV/rtHz | **20.0 nV/rtHz (unmet)** | **17.6 nV/rtHz (unmet)** | **22.9 nV/rtHz (unmet)** | **21.8 nV/rtHz (unmet)** |  |

The input-noise stretch row is unmet at every corner: two thirds of the noise power comes from the
folding sinks, and the three recorded attempts at it (`doc/failures.md`) cost phase margin or
crossover that the rows need. It stands in `signoff/pending` and gates nothing. In the same run the level shifters flip
at the weak crossing, stay within 0.611 ns of delay at the slow one, and keep TRK and TRK_N within
0.046 ns of each other at the sampler's gates at every corner and crossing (schematic).

Its configuration, `signoff/kudzu_hv.toml`, holds rows of the project's own, since the specification
sets no figure for the variant, and has no lock. Its corners are tt (VDDH 3.3 V, DVDD 1.2 V, 27 C),
ss_cold (3.0 V, 1.08 V, -40 C), ss_hot (3.0 V, 1.08 V, 85 C) and ff_hot (3.6 V, 1.32 V, 85 C), with
passives as for the 1.2 V driver, and two supply crossings that only the level shifter's rows name:
ls_flip (sf, DVDD 1.08 V, VDDH 3.6 V, -40 C), where the weakest pull-down meets the strongest
cross-coupled PMOS, and ls_delay (fs, DVDD 1.32 V, VDDH 3.0 V, 85 C). The benches in `benches/hv/` are
the 1.2 V driver's with the range scaled, and each drives PD and the sampler's gates through kdh_ls
from kit buffers. `top`, `top_pd`, `wake`, `wake_rise` and `pd` run all of kdh_top with the
synthesised kd_seq as kit cells. They run at a relative tolerance of 1e-3, which halves their time:
the top deck at tt (schematic), run in ngspice outside the sign-off on the tree of commit c921aa8,
read a held error of 0.00466 % in 5479 time points at 1e-3 against 0.00472 % in 12963 at the
configuration's 1e-4.

The loop gain at the corner of the least phase margin (ff_hot) and the wake-up towards 0.30 V at the
corner of the slowest wake-up (ss_hot), from the same run:

![Loop gain of the 3.3 V variant](doc/hv_loop_gain.png)

![Wake-up of the 3.3 V variant](doc/hv_wake.png)

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its d_cosim code model, Yosys with
read_slang, OpenVAF (for the Verilog-A model), Icarus Verilog 13 with its shared library (for d_cosim
and the reset test), OpenROAD with its stock flow under `$FLOW_HOME` (platform ihp-sg13g2), KLayout with
its Python module, Magic and Netgen (which the sign-off uses to extract and match the drawn blocks),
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
transistor-level smoke deck alone takes about four minutes, and their log is printed at the end:

```
make test
```

`make all`, which `make test` runs first, synthesises the sequencer, runs the OpenROAD flow on it
(about 40 s), draws both blocks and compiles the model. CI runs `.ci/run`, which installs what it
needs, builds everything from source, prints the extracted wiring and then runs `make test`.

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
60 minutes on 8 cores with seven jobs, about 10 minutes a crossing, mostly in the 60 mismatch samples
of the loop bench and the pd bench on the routed sequencer. Commit the table with the tree that made it, because it names its commit:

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

Run the 3.3 V variant's whole circuit at the typical corner, or its whole sign-off (about 4 minutes
on 8 cores alone). `make test` runs `signoff run signoff/kudzu_hv.toml` in the background at the lowest
priority beside the other configurations and prints its log after theirs. Print the variant's results
table and redraw its plots (`doc/hv_loop_gain.png`, `doc/hv_wake.png`) from that run, naming it:

```
signoff sim signoff/kudzu_hv.toml top top_pd --corner tt
signoff run signoff/kudzu_hv.toml
make -s hv_results HV_RUN_NAME="the CI run of commit abc1234"
make hv_plots HV_RUN_NAME="the CI run of commit abc1234"
```

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | one hand-written subcircuit a block, with the reason for each size beside the device; kd_opamp and kd_top are the levels; cells/hv/ holds the 3.3 V variant's blocks, with kdh_opamp and kdh_top as its levels |
| rtl/ | kd_seq in SystemVerilog |
| model/ | the driver's Verilog-A model |
| flow/ | the OpenROAD flow settings, constraints and timing report script for kd_seq |
| layout/ | the scripts that draw kd_core and kd_boost from the kit's PCells, their rule measures and their pictures |
| scripts/ | sequencer synthesis and its SPICE writer with the SPEF reader, waveform measurements, the model bench and its grid, the logic bench and the flow, crossing runs, extracted wiring, the datasheet's results table and plots |
| benches/ | ngspice testbenches, one a bench of `signoff/kudzu.toml`; benches/hv/ those of `signoff/kudzu_hv.toml` |
| signoff/ | the sign-off configurations (the driver, each drawn block and the 3.3 V variant), the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, kept out of signoff/ so that CI does not run it |
| tests/ | pytest tests of the scripts, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet with its plots, the model's description and grid table, design review, design failures and the crossing table |
