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

Every figure below comes from the schematic (no block is drawn yet) with the kit's ngspice models, in
`signoff run signoff/kudzu.toml` on the tree of the commit that brings this table. CI repeats that run on
every landing and leaves the full table in `build/signoff/kudzu/spec/table.md`. The corners are tt
(1.20 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C).

| row | limit | tt | worst | worst corner | view |
|---|---|---|---|---|---|
| settling | at most 50 ns | 18.9 ns | 23.0 ns | ss_hot | schematic |
| ugb | at least 40 MHz | 80.5 MHz | 64.2 MHz | ss_hot | schematic |
| phase_margin | at least 55 deg | 63.4 deg | 56.0 deg | ff_hot | schematic |
| dc_gain | at least 66 dB | 76.4 dB | 68.2 dB | ss_hot | schematic |
| wake_up | at most 200 ns | 67.9 ns | 70.7 ns | ff_hot | schematic |
| pd_current (85 C) | at most 1 uA | 0.029 uA | 0.109 uA | ff_hot | schematic |
| active_current | at most 1.6 mA (tt) | 0.81 mA | | tt only | schematic |
| main_tt | at most 0.1 % | 0.0022 % | | tt only | schematic |
| main | at most 0.1 % | 0.0022 % | 0.0026 % | ss_hot | schematic |
| startup | at most 5 mV | 0.15 mV | 0.35 mV | ff_hot | schematic |
| model_agreement | at most 15 % | not built | | | model |
| logic_bench, logic slack and route | see the limits | not built | | | |
| offset_sigma (stretch) | at most 4 mV | 1.36 mV (30 samples) | | tt only | schematic |
| input_noise (stretch) | at most 15 nV/rtHz | 13.4 nV/rtHz | **15.6 nV/rtHz (unmet)** | ss_hot | schematic |

Every locked transistor row is met on the schematic. The model, the logic's bench and flow, the drawn
core and three of the four planted faults are not built yet. They stand in `signoff/pending`, which CI prints, together
with every figure that is not met. The input noise at ss_hot misses its stretch row, which gates nothing. The phase margin at ff_hot
keeps only 1 degree, so the capacitance of the folding nodes and cascode gates must stay small when
the core is drawn. A review of the regulated cascodes and its cases are in `doc/design_review.rst`.

The main_tt and main figures above come from the single whole-circuit testbench that was used before.
These rows now read the `top` testbench alone. The row with PD_REQ raised mid-track and the wake-up
towards the top of the range run in testbenches of their own, held by the project's rows
main_pd_request and wake_up_rising. The clean pass of `signoff run signoff/kudzu.toml --only faults`
(schematic, every corner) gave 0.00072 % for main (ss_hot), 0.0024 % for main_pd_request (ss_hot) and
58.7 ns for wake_up_rising (ss_cold). The planted fault `no_nulling_resistor` leaves Rz out of kd_stage2,
and the phase_margin row catches it at every corner (19.4 to 27.1 deg).

In the same run the loop bench also prints the saturation margins of stage 1 at both ends of the range, held by the
project's own rows `headroom_bottom` and `headroom_top` (30 mV each). They are 12.1 mV (ff_hot, OUT =
0.10 V, the folding cascode under O1) and 20.1 mV (ss_cold, OUT = 0.40 V, the tail), both pending. The
folding cascodes are regulated by small boosters, which keep the gain although the cascode under O1
sits at the edge of the model's saturation voltage (`doc/failures.md`).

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

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | one hand-written subcircuit a block, with the reason for each size beside the device; kd_opamp and kd_top are the levels |
| rtl/ | kd_seq in SystemVerilog |
| scripts/ | sequencer synthesis and its SPICE writer, waveform measurements |
| benches/ | ngspice testbenches, one a bench of `signoff/kudzu.toml` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the scripts, with their inputs in tests/cases/ |
| doc/ | datasheet, design review and design failures |
