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

Every figure below comes from the schematic (no block is drawn yet) with the kit's ngspice models. They
were run with `signoff sim signoff/kudzu.toml BENCH --corner CORNER` (one bench at one corner, as CI
loads it) on the cells of the commit that brings this table. The wake, pd, startup, top and noise
benches were run at the corners named only, and the worst figure of the `main` row at the other
corners comes from the earlier whole run, made before Cc was raised. CI runs everything on every
landing and leaves the full table in `build/signoff/kudzu/spec/table.md`. The corners are tt (1.20 V,
27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C).

| row | limit | tt | worst | worst corner | view |
|---|---|---|---|---|---|
| settling | at most 50 ns | 24.6 ns | 33.9 ns | ss_hot | schematic |
| ugb | at least 40 MHz | 73.7 MHz | 58.0 MHz | ss_hot | schematic |
| phase_margin | at least 55 deg | 71.3 deg | 64.2 deg | ff_hot | schematic |
| dc_gain | at least 66 dB | 77.2 dB | 69.5 dB | ss_hot | schematic |
| dc_gain_mismatch (30 samples) | at least 66 dB | | 68.9 dB | ss_hot (ff_hot 71.3 dB) | schematic |
| dc_gain_mismatch_low_supply (30 samples) | at least 66 dB | | 68.7 dB | ff_hot at 1.08 V | schematic |
| wake_up | at most 200 ns | | 74.5 ns | ff_hot (ss_cold 66.3 ns) | schematic |
| pd_current (85 C) | at most 1 uA | | 0.109 uA | ff_hot | schematic |
| active_current | at most 1.6 mA (tt) | 0.80 mA | | tt only | schematic |
| main_tt | at most 0.1 % | 0.0023 % | | tt only | schematic |
| main | at most 0.1 % | 0.0023 % | 0.0026 % (earlier run) | ss_hot | schematic |
| startup | at most 5 mV | | 0.42 mV | ff_hot | schematic |
| model_agreement | at most 15 % | not built | | | model |
| logic_bench, logic slack and route | see the limits | not built | | | |
| offset_sigma (stretch) | at most 4 mV | 1.34 mV (30 samples) | | tt only | schematic |
| input_noise (stretch) | at most 15 nV/rtHz | 13.4 nV/rtHz | **15.6 nV/rtHz (unmet)** | ss_hot | schematic |

Every locked transistor row that was run is met on the schematic, with a phase margin of 60 degrees
or more at every corner and crossing, which leaves room for the capacitance that the drawn core adds
(`doc/failures.md`). The model, the logic's bench and flow, the drawn core and the planted faults are
not built yet. They stand in `signoff/pending`, which CI prints, together with every figure that is
not met. The input noise at ss_hot misses its stretch row, which gates nothing. A review of the
regulated cascodes and its cases are in `doc/design_review.rst`.

The loop bench also prints the saturation margin (vds - vdss) of the sinks, the folding cascodes, the
upper composite devices, the tail and the booster inputs at all five output levels
(`sat_DEVICE_pLEVEL_mv`). The core's devices are read through replicas in the bench, biased from the
core's node voltages, so the figures stay valid once the core is extracted. The project's rows
`headroom_bottom` and `headroom_top` (30 mV each) hold the least of them at both ends of the range.
They are 25.9 mV (ff_hot, OUT = 0.10 V, the folding cascode under O1) and 20.1 mV (ss_cold, OUT =
0.40 V, the tail), both pending after three recorded attempts each. The cascode under O1 also runs
up to 12 mV out of saturation at ff_hot for OUT of 0.25 V and more, where its booster keeps the gain
at 85 dB or more.

The settle bench prints, for each step, the peak overshoot of the sample beyond its final value
(`os_STEP_mv`) and the excursion of VIN beyond the new source level in the direction of the step
(`kick_STEP_mv`), which is the kick that the column line sees. The worst are 59 mV and 73 mV, both on
the 0.10 to 0.40 V step at ff_hot, where the sample follows the kicked input.

`make crossings` runs the loop, settle, startup, idd and pd benches at ff 1.08 V 85 C, ss 1.32 V
-40 C, ff 1.32 V -40 C and with passives crossed against transistors, and writes `doc/crossings.md`.
There every locked row and both gain rows under mismatch are met, with a phase margin of 63.2
degrees or more (ff, 1.32 V, 85 C with wcs passives) and a least gain of 67.9 dB under mismatch (ss,
1.08 V, 85 C with bcs passives). The row `dc_gain_mismatch_low_supply` runs at 1.08 V at every
crossing, as its row asks. Only the headroom rows miss there, and they are listed in
`signoff/pending`.

The main_tt and main figures above come from the single whole-circuit testbench that was used before.
These rows now read the `top` testbench alone. The row with PD_REQ raised mid-track and the wake-up
towards the top of the range run in testbenches of their own, held by the project's rows
main_pd_request and wake_up_rising. The clean pass of `signoff run signoff/kudzu.toml --only faults`
(schematic, every corner) gave 0.00072 % for main (ss_hot), 0.0024 % for main_pd_request (ss_hot) and
58.7 ns for wake_up_rising (ss_cold). The planted fault `no_nulling_resistor` leaves Rz out of kd_stage2,
and the phase_margin row catches it at every corner (19.4 to 27.1 deg).

## Drawn core

kd_core is drawn by `layout/kd_core.py`, which places the kit's SG13_dev PCells one at a time and
writes `build/layout/kd_core.gds`. The lower devices of both composites are interdigitated ABBA in one
n-well on T. Each upper device is split over two wells of its own, placed crosswise about the centre
so that the pair is common-centroid, and each of those wells is tied to its device's source with
metal. The sinks are interdigitated over two mirrored rows with shorted dummies at the row ends, the
folding cascodes sit side by side in the row above them, and the tail flanks the pair in two halves.
The mirror and its cascodes share one well at the top, with dummies at the row ends. Substrate ties
ring the NMOS, the core has one VSS, and every port is labelled on metal in the top cell.

![kd_core](doc/kd_core.png)

`signoff/kudzu_core.toml` holds the core to the kit's DRC, to LVS against `cells/kd_core.spice` and
to its own row, the input transconductance on the extracted core (at least 0.75 mS at every corner of
that file). Its bench (`benches/core_gm.sp`) attaches the kd_boost schematic on F1, F2, CG1 and CG2
and makes VBP, VBN and VCASP from bench currents into diode-connected kit devices. kd_boost has no
layout yet, so signoff counts that row as met on a schematic and the run ends SIGNOFF OPEN with the
row in `signoff/pending`. Every bench of `signoff/kudzu.toml` simulates kd_core extracted
(capacitance only), so kd_core carries no wire loads of its own in its schematic.

The core is 58.9 by 56.8 um (3349 um2). It passes the kit's DRC and matches its schematic in LVS. The
extracted wiring (`make wiring`, every capacitor on the net, coupling included) is far above the loads
that the schematic carried on the folding nodes and the pair's inner nodes. Most of it is the coupling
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

The phase margin is therefore re-budgeted from the extracted figures. The loop bench gives the
following with kd_core extracted, against the schematic with its old wire loads. Settling to 0.1 %
slows by 5 to 8 ns. About 4 ns of that at tt comes with the extracted devices alone (per-finger
devices with drawn junctions), and the rest with the wiring, about half of it through coupling.

| corner | phase margin | UGB | DC gain | settling |
|---|---|---|---|---|
| tt | 62.5 deg (63.2) | 86.1 MHz (80.4) | 76.4 dB (76.4) | 25.9 ns (18.9) |
| ss_cold | 61.9 deg (65.5) | 117.5 MHz (105.3) | 79.4 dB (79.4) | 30.6 ns (22.2) |
| ss_hot | 63.9 deg (65.2) | 67.5 MHz (64.2) | 68.2 dB (68.2) | 27.8 ns (23.0) |
| ff_hot | 55.6 deg (55.8) | 72.1 MHz (68.7) | 71.0 dB (71.0) | 22.1 ns (19.5) |

`make layout` also measures LU.b and the wide-metal spacing on the GDS (`layout/rules.py`) and keeps
no layout that breaks either. `make wiring` extracts the core and prints the wiring capacitance of
each net against the load that the schematic carried. `make image` redraws the picture above.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Yosys with read_slang, Python 3 with NumPy and
pytest, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is
signed off. While rows are pending a run ends SIGNOFF OPEN.

Build the sequencer netlist and run the whole circuit at the typical corner, which prints its figures.
It runs kd_top with kd_seq as kit cells in two testbenches: `top` steps the input up for a 50 ns
track and holds it against a 200 ns reference track, and `top_pd` steps it down with PD_REQ raised in the
middle of the track. Each held sample is read 155 ns after TRK falls.

```
make main
```

Run the tests and the whole sign-off on every configuration in `signoff/`, which prints the time that
each configuration took:

```
make test
```

CI runs `.ci/run`, which installs what it needs, builds everything from source and then runs `make test`.

Run the crossings outside CI (about 50 minutes on two cores) and rewrite `doc/crossings.md`, failures
included. Commit the table with the tree that made it, because it names its commit:

```
make crossings CROSSING_JOBS=2
```

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | one hand-written subcircuit a block, with the reason for each size beside the device; kd_opamp and kd_top are the levels |
| rtl/ | kd_seq in SystemVerilog |
| scripts/ | sequencer synthesis and its SPICE writer, waveform measurements, crossing runs |
| benches/ | ngspice testbenches, one a bench of `signoff/kudzu.toml` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, kept out of signoff/ so that CI does not run it |
| tests/ | pytest tests of the scripts, with their inputs in tests/cases/ |
| doc/ | datasheet, design review, design failures and the crossing table |
