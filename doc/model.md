# Driver model

`model/kd_driver.va` is a continuous-time Verilog-A model of kd_opamp, compiled by OpenVAF with
`make model` into `build/model/kd_driver.osdi`. It stands in for the transistors where a run is too
long for them, such as the settling of every step between codes and the logic's testbench. It never
stands in for a block in a row that the specification holds on transistors.

The model is a two-stage macromodel in the manner of Boyle, Cohn, Pederson and Solomon
("Macromodeling of integrated circuit operational amplifiers", 1974). Stage 1 is a transconductor
into a high-impedance node O1, stage 2 is a common-source device against a current-source load,
and the Miller branch joins them. Every value on its card comes from a block run of the transistors
at the same corner, except the offset, which the loop-break gives, and the thermal voltage of the
output device's fit.

## Equations

The differential input is vd = V(inp) - V(inn) + vos. Stage 1 steers its tail, so its output current
is limited each way:

```
i1 = i1_dn * tanh(gm1 * vd / i1_dn)    for vd > 0 (a rising output)
i1 = i1_up * tanh(gm1 * vd / i1_up)    for vd < 0
```

The folding, mirror and booster nodes of stage 1 pass i1 to O1 through a pole pair at fp1 with the
quality factor q1. The rate of change of that current is limited to sr1_dn and sr1_up, the stage's own
slew when a large input step hits it. O1 carries R1 and C1 to VSS, where C1 includes the gate of the
output device, so

```
i_o1'' / wn^2 + i_o1' / (wn q1) + i_o1 = i1,   wn = 2 pi fp1,   |i_o1'| <= sr1
C1 dV(O1)/dt = -i_o1 - (V(O1) - vo1) / R1 - (Miller and Cgd2 currents)
```

The output device is an EKV device with forward and reverse currents, so its gm and gds fall as it
nears triode at the bottom of the range, as the transistors' do:

```
vp  = (V(O1) - vt2 + sigma2 V(OUT)) / n2
i_n = is2 [F(vp / 2 ut2) - F((vp - V(OUT)) / 2 ut2)] (1 + lambda2 V(OUT)),   F(x) = ln^2(1 + e^x)
i_p = ip2 - gp2 V(OUT)
```

The load sources i_p into OUT, so a rising edge is limited by the load current while a falling one is
not. Cc in series with Rz and the device's own Cgd2 join O1 and OUT. OUT carries Cout to VSS, and a
series branch cb2 with rb2 to VSS stands for the load's gate, which sits on the VBP2 bias and which
OUT moves through the load's overlap.

Each input carries cin to VSS, and cdiff joins the inputs. cdiff matters, because while OUT slews it
kicks the column line through the 10 kOhm source. Near the crossover the pair's input currents lead
their voltage, which shows as a negative input conductance, so every input current is
C d/dt (V + tin dV/dt).

When PD is asserted, stage 1 and the load are switched off and O1 and OUT are pulled to VSS within
t_park. On release the bias returns with the time constant t_wake.

## Ports and parameters

| port | function |
|---|---|
| inp, inn | inputs |
| out | output |
| vdd, vss | supply, vss is the reference of every node |
| pd | parks the model when above vdd/2 |

| parameter | unit | meaning | block run that gives it |
|---|---|---|---|
| gm1 | S | stage 1 transconductance | stage 1, AC, O1 held, lowest frequency |
| i1_up, i1_dn | A | largest current into and out of O1 | stage 1, DC sweep of INP by 0.3 V each way |
| fp1, q1 | Hz, - | pole pair of stage 1 | stage 1, AC, the transconductance at the transistors' crossover |
| sr1_up, sr1_dn | A/s | slew of stage 1's output current | stage 1, transient, a 0.2 V input step with 0.2 ns edges |
| r1, c1 | Ohm, F | O1 to VSS | stage 1, AC on O1 (R1 at 10 Hz, its own C at 10 MHz), plus the gate from stage 2 |
| vo1 | V | O1 where R1 carries no current | stage 2, DC, O1 that holds OUT at 0.25 V |
| is2, vt2, n2, lambda2, sigma2 | A, V, -, 1/V, - | output device | stage 2, DC sweep of O1 and OUT, fitted |
| ut2 | V | thermal voltage of that fit | kT/q at the corner's temperature |
| ip2, gp2 | A, S | load | stage 2, DC sweep of OUT with the device off |
| cc, rz, cgd2 | F, Ohm, F | Miller branch and overlap | stage 2, AC, admittance from OUT into O1 |
| cout, cb2, rb2 | F, F, Ohm | OUT to VSS | stage 2, AC, admittance of OUT to VSS |
| cin, cdiff, tin | F, F, s | inputs | stage 1, AC on INP, at the transistors' crossover |
| vos | V | input offset, added at inp | loop-break operating point at OUT = 0.25 V |
| t_wake | s | bias time constant on release | not fitted, default 30 ns |
| t_park | s | time to pull O1 and OUT down when parked | not fitted, default 1 ns |

Load the model in a deck with `pre_osdi` in a `.control` block at the top, and give the card on the
`.model` line, because OSDI parameters are not read from the instance:

```
.control
pre_osdi build/model/kd_driver.osdi
.endc
.include model/kd_typical.card
N1 VIN OUT OUT VDD 0 PD kd_typical
```

`model/kd_typical.card` holds the card of the tt corner as `.model kd_typical kd_driver`. It is
written by `make model_card`, which runs the model bench at tt and copies its card with lines that
name the commit and the run. The card is refused when the bench exited with an error.

## Model bench

The command bench `model` (`scripts/model_bench.py`, measurements in `scripts/model_measure.py`) makes
the card at each corner from block runs of the transistors, checks the model's loop against theirs and
compares their steps. Run one corner with `signoff sim signoff/kudzu.toml model --corner tt`. It takes
about 70 s per corner on one thread, with the transistors' steps run beside the rest.

The block runs take their netlists from `cells/kd_opamp.spice`, so the wire loads of kd_opamp stay
with the block they load:

| block run | contents |
|---|---|
| stage 1 | kd_core (extracted), kd_boost, kd_bias, kd_startup and kd_opamp's wire loads except the one on OUT, with O1 held at stage 2's O1 and both inputs at 0.25 V |
| stage 2 | kd_stage2 with kd_bias, kd_startup and the wire load on OUT, with O1 and OUT held |
| loop-break | kd_opamp with the 10 kOhm source and the kd_sampler on OUT, broken between OUT and INN by double injection |

Before any step, the bench runs the model's own loop-break at OUT = 0.10, 0.25 and 0.40 V beside the
transistors' and prints both (`ugb_p100_mhz`, `model_ugb_p100_mhz` and so on). The card stands only if
the model's crossover is within 5 % and its phase margin within 3 degrees of the transistors' at each
level. Otherwise the bench exits non-zero after it has printed its figures.

Then the transistors and the model each take the same sequence from the 10 kOhm source with 1 ns edges
into the transistor kd_sampler with its switch closed: the 0.10 to 0.40 V step and its reverse, then
20 mV steps up and down at 0.10 to 0.12, 0.24 to 0.26 and 0.38 to 0.40 V. The settling time to 0.1 %
of the final value is read on CS for each step, as in the settle bench.

| figure | meaning | row |
|---|---|---|
| t_err_pct | worse of the model's errors on the large step up and down, in % of the transistors' time on the same direction | model_agreement, at most 15 % |
| t_err_small_pct | worst of the model's errors on the six 20 mV steps, each against the same step of the transistors | model_small_step_agreement, at most 15 % |
| code_err_pct | worst error of the model 50 ns after the edge over the 240 steps between 16 levels, in % of the final value | all_code_settling, at most 0.1 % |

The 16 levels of `code_err_pct` are picked from the 64-level grid of `make model_grid`, whose results
are in `doc/model_grid.md`. The bench writes in its run folder `card.txt`, `step_up.csv` and
`step_down.csv` (CS of both on a common 0.05 ns grid), `codes.csv` and `exit_status.txt`, which
`make model_grid` and `make model_card` read.

## Results

The tables give the figures of `signoff sim signoff/kudzu.toml model` at each corner on commit
b2a66e2, with kd_core extracted and the other blocks as schematics. The settling times come from the
transistors and the model as named, and `code_err_pct` from the model alone.

| corner | loop at 0.10 V, transistors and model (MHz, deg) | at 0.25 V | at 0.40 V | card stands |
|---|---|---|---|---|
| tt | 79.0, 74.6 and 79.8, 75.4 | 104.7, 66.4 and 107.6, 66.1 | 104.3, 67.1 and 108.9, 66.2 | yes |
| ss_cold | 110.1, 70.5 and 109.8, 71.8 | 127.0, 65.8 and 129.5, 65.3 | 117.0, 73.8 and 123.5, 69.9 | no |
| ss_hot | 61.0, 81.0 and 60.2, 82.4 | 92.0, 68.4 and 95.2, 67.5 | 89.1, 71.8 and 92.3, 69.2 | yes |
| ff_hot | 64.1, 71.3 and 65.3, 72.4 | 96.1, 61.3 and 99.5, 61.3 | 97.8, 60.7 and 99.8, 61.0 | yes |

| corner | t_tr up, down (ns) | t_model up, down (ns) | t_err_pct | t_err_small_pct | code_err_pct | bench time (s) |
|---|---|---|---|---|---|---|
| tt | 18.6, 26.0 | 20.2, 25.4 | 8.7 % | 27.1 % | 0.000076 % | 61 |
| ss_cold | 23.4, 30.8 | 23.7, 30.1 | 2.4 % | 10.4 % | 0.00081 % | 61 |
| ss_hot | 23.3, 34.9 | 25.1, 34.7 | 7.8 % | 17.4 % | 0.0040 % | 54 |
| ff_hot | 21.5, 20.2 | 16.5, 18.1 | 23.3 % | 13.5 % | 0.00000025 % | 57 |

At ss_cold the model's loop is 5.6 % and 3.9 degrees apart from the transistors' at 0.40 V, where the
tail of stage 1 has 20 mV of headroom and the pair's gm and input capacitances move with the input
level, which a card of one level does not follow. The bench then exits non-zero and its figures at that
corner count as not measured. At ff_hot the model settles the rising step 23 % too fast, and the 20 mV
steps at tt and ss_hot miss by up to 27 %, where both ring near 200 MHz at the edge of the 0.1 % band.
`doc/failures.md` records what was tried.

`make model_grid` on commit 69651a8 ran all 4032 steps at tt, ss_hot and ff_hot with no step above
0.1 % (worst 0.00044, 0.0036 and 0.00048 %) and refused the card of ss_cold, whose bench exited
non-zero (`doc/model_grid.md`).

The planted fault `miller_cap_doubled` draws Cc at twice its area. The stage 2 block run carries it into
the card (3.58 pF at tt), and `code_err_pct` reads 0.40 % at tt and 1.50 % at ss_hot against
0.1 % (model bench on a patched copy of commit b2a66e2). The settling
times follow the transistors within 1.4 % on both directions at both corners. The patched card misses the
loop check at 0.40 V (crossover 5.9 % high at tt, 5.5 % high and margin 3.2 degrees low at ss_hot), so the
bench also exits non-zero there.
