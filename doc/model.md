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

The tail of stage 1 runs short of headroom at the top of the input range, most at ss_cold, where it
has 20 mV left at 0.40 V. gm1, cin and cdiff therefore follow the input level. The level is the mean
of the two inputs through a node with the time constant t_cm (1 ns, not fitted), taken on the scale
x = (2 V(cm) - vcm_low - vcm_high) / (vcm_high - vcm_low) and held smoothly within 1.25 of the centre.
Each of the three values is a quadratic through its value at the card's level and its ratios at
vcm_low and vcm_high:

```
k(x) = 1 + (k_high - k_low) x / 2 + ((k_high + k_low) / 2 - 1) x^2
gm1(x) = gm1 k_gm1(x)
```

The single-ended input capacitance follows the level of its own input, on the same scale but
without the hold, and is written as a charge, the integral of cin k_cin over the input voltage, so
that charge is conserved. cdiff follows the
filtered level and its charge is cdiff k_cdiff(x) (V(inp) - V(inn)). A level-dependent factor outside
the time derivative stalled the transient at its first edge (`doc/failures.md`).

The folding, mirror and booster nodes of stage 1 pass i1 to O1 through a pole pair at fp1 with the
quality factor q1. The rate of change of that current is limited to sr1_dn and sr1_up, the stage's own
slew when a large input step hits it. Once the pair has been steered, the booster nodes F2 and CG2
are pulled away from their operating point and take a few nanoseconds to recover, so the current
comes back to zero more slowly than it left. Its rate on the way back is therefore limited to
sr1_return_dn after a rising output and to sr1_return_up after a falling one. The limit changes from
the outward to the return value over 5 uA of output current. At the operating point the rate is
zero, so the loop does not see these limits. O1 carries R1 and C1 to VSS, where C1 includes the gate
of the output device, so

```
i_o1'' / wn^2 + i_o1' / (wn q1) + i_o1 = i1,   wn = 2 pi fp1
|i_o1'| <= sr1_dn or sr1_up away from zero, sr1_return_dn or sr1_return_up back towards it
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
| gm1 | S | stage 1 transconductance | stage 1, AC with the inputs driven apart, O1 held, lowest frequency |
| i1_up, i1_dn | A | largest current into and out of O1 | stage 1, DC sweep of INP by 0.3 V each way |
| fp1, q1 | Hz, - | pole pair of stage 1 | stage 1, the same AC run, the transconductance at the transistors' crossover |
| sr1_up, sr1_dn | A/s | slew of stage 1's output current | stage 1, transient, INP stepped by 0.2 V down and up from the inputs equal, with 0.2 ns edges |
| sr1_return_up, sr1_return_dn | A/s | slew of that current back to zero after the pair was steered | stage 1 return run, from 80 % to 20 % of the current left when INN has caught up with INP |
| r1, c1 | Ohm, F | O1 to VSS | stage 1, AC on O1 (R1 at 10 Hz, its own C at 10 MHz), plus the gate from stage 2 |
| vo1 | V | O1 where R1 carries no current | stage 2, DC, O1 that holds OUT at 0.25 V |
| is2, vt2, n2, lambda2, sigma2 | A, V, -, 1/V, - | output device | stage 2, DC sweep of O1 and OUT, fitted |
| ut2 | V | thermal voltage of that fit | kT/q at the corner's temperature |
| ip2, gp2 | A, S | load | stage 2, DC sweep of OUT with the device off |
| cc, rz, cgd2 | F, Ohm, F | Miller branch and overlap | stage 2, AC, admittance from OUT into O1 |
| cout, cb2, rb2 | F, F, Ohm | OUT to VSS | stage 2, AC, admittance of OUT to VSS |
| cin, cdiff, tin | F, F, s | inputs | stage 1, AC on INP alone, fitted by least squares from the transistors' crossover to twice it |
| vcm_low, vcm_high | V | input levels of the fit, 0.10 and 0.40 V | the loop check's lowest and highest level |
| gm1_low, gm1_high, cin_low, cin_high, cdiff_low, cdiff_high | - | gm1, cin and cdiff at vcm_low and vcm_high over their values at 0.25 V | stage 1, AC on INP at 0.10 and 0.40 V with O1 held where stage 2 puts it, each against the run at 0.25 V at the transistors' crossover of that level |
| t_cm | s | time constant of the input level | not fitted, default 1 ns |
| vos | V | input offset, added at inp | loop-break operating point at OUT = 0.25 V |
| t_wake | s | bias time constant on release | not fitted, default 30 ns |
| t_park | s | time to pull O1 and OUT down when parked | not fitted, default 1 ns |

`model/kd_driver_o1.va` builds the same equations with O1 brought out as a seventh port
(`kd_driver_o1`, `build/model/kd_driver_o1.osdi`), which the model bench uses to hold O1 and read
stage 1 alone. You do not need it in your own decks.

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
name the commit and the run. The card is refused when the bench exited with an error or when the
card does not stand.

## Model bench

The command bench `model` (`scripts/model_bench.py`, measurements in `scripts/model_measure.py`) makes
the card at each corner from block runs of the transistors, checks the model's loop against theirs and
compares their steps. Run one corner with `signoff sim signoff/kudzu.toml model --corner tt`. It takes
about 140 s per corner on one thread, with the transistors' steps run beside the rest.

The block runs take their netlists from `cells/kd_opamp.spice`, so the wire loads of kd_opamp stay
with the block they load:

| block run | contents |
|---|---|
| stage 1 | kd_core and kd_boost (extracted), kd_bias, kd_startup and kd_opamp's wire loads except the one on OUT, with O1 held at stage 2's O1 and both inputs at 0.25 V: a DC sweep of INP, AC runs with INP alone and with the inputs driven apart, an AC run on O1, and a transient in which INP steps up by 0.2 V, back, and down by 0.2 V; and an AC run alone at 0.10 and at 0.40 V |
| stage 1 return | the same stage 1 with O1 held, INP stepped from 0.10 to 0.40 V and back with 1 ns edges, and INN ramped behind it at i1_dn / Cc up and i1_up / Cc down (Cc from the stage 2 run), as OUT follows in unity gain; the same again with INN ramped twice as slowly, as a record only |
| stage 2 | kd_stage2 with kd_bias, kd_startup and the wire load on OUT, with O1 and OUT held |
| loop-break | kd_opamp with the 10 kOhm source and the kd_sampler on OUT, broken between OUT and INN by double injection |

The transconductance is taken with the inputs driven apart, because the loop drives INN and a run
with INP alone adds a common-mode share, which lifts the transconductance by 4 % at twice the
crossover. The bench then replays the stage-1 transient and both ramped runs through the model's own
stage 1 (`kd_driver_o1` with O1 and OUT held and the same input waveforms) and prints the rms
difference of O1's current from the transistors' over the larger current limit
(`replay_steps_rms_pct`, `replay_ramped_rms_pct`, `replay_ramped_slower_rms_pct`). It also prints the
return slews read with a 90 % to 10 % window (`sr1_return_up_wide_ua_ns` and so on) and from the slower
ramp (`sr1_return_up_slower_ua_ns` and so on), which go into no card, and both fits of stage 1's pole
pair: through the crossover alone (`q1_point`, the card's) and with its quality factor fitted over 0.5
to 3 times the crossover (`q1_band`, with `gm1_scale_band` and each fit's error over that band). The
option `--fit band` of `scripts/model_bench.py` puts the band fit on the card, which this project does
not keep (`doc/failures.md`).

Before any step, the bench runs the model's own loop-break at OUT = 0.10, 0.25 and 0.40 V beside the
transistors' and prints both (`ugb_p100_mhz`, `model_ugb_p100_mhz` and so on). The card stands only if
the model's crossover is within 5 % and its phase margin within 3 degrees of the transistors' at each
level. The bench prints the deviations at each level (`loop_ugb_dev_p100_pct`, `loop_pm_dev_p100_deg`
and so on), the signed pair of the level furthest apart in units of its tolerance (`loop_ugb_dev_pct`,
`loop_pm_dev_deg`) and the number of levels apart (`loop_misses`), which row model_card_loop holds at 0.
A card that does not stand still runs its steps, so its figures can be read, and the bench exits zero
when every run worked. It exits non-zero when a run fails (an ngspice error, a missing file or an
unparsed line).

Then the transistors and the model each take the same sequence from the 10 kOhm source with 1 ns edges
into the transistor kd_sampler with its switch closed: the 0.10 to 0.40 V step and its reverse, then
20 mV steps up and down at 0.10 to 0.12, 0.24 to 0.26 and 0.38 to 0.40 V. The settling time to 0.1 %
of the final value is read on CS for each step, as in the settle bench.

| figure | meaning | row |
|---|---|---|
| t_err_pct | worse of the model's errors on the large step up and down, in % of the transistors' time on the same direction | model_agreement, at most 15 % |
| t_err_small_pct | worst of the model's errors on the six 20 mV steps, each against the same step of the transistors | model_small_step_agreement, at most 15 % |
| code_err_pct | worst error of the model 50 ns after the edge over the 240 steps between 16 levels, in % of the final value | all_code_settling, at most 0.1 % |
| loop_misses | number of levels whose loop is apart | model_card_loop, at most 0 |

The 16 levels of `code_err_pct` are picked from the 64-level grid of `make model_grid`, whose results
are in `doc/model_grid.md`. The bench writes in its run folder `card.txt`, `step_up.csv` and
`step_down.csv` (CS of both on a common 0.05 ns grid), `codes.csv`, `loop_misses.txt` and
`exit_status.txt`. `make model_grid` and `make model_card` refuse the card of a run whose exit status is
not 0 or whose `loop_misses.txt` is missing, unparsed or not 0.

## Results

The tables give the figures of the model bench in the clean-clone CI run of commit a822a92, with
kd_core and kd_boost extracted and the other blocks as schematics. The settling times come from the transistors and
the model as named. Each loop entry gives the transistors' crossover and margin, then the model's, then
the model's deviation.

| corner | loop at 0.10 V (MHz, deg) | at 0.25 V | at 0.40 V | loop_misses |
|---|---|---|---|---|
| tt | 77.6, 77.4 and 77.5, 78.0 (-0.2 %, +0.6 deg) | 103, 71.2 and 103, 70.9 (+0.7 %, -0.3 deg) | 102, 71.7 and 104, 71.5 (+1.6 %, -0.3 deg) | 0 |
| ss_cold | 108, 74.9 and 107, 75.6 (-1.0 %, +0.7 deg) | 126, 71.1 and 125, 71.1 (-0.6 %, 0.0 deg) | 115, 78.0 and 116, 77.8 (+0.3 %, -0.2 deg) | 0 |
| ss_hot | 60.2, 83.4 and 59.3, 84.4 (-1.5 %, +1.0 deg) | 91.0, 73.3 and 92.0, 72.7 (+1.1 %, -0.7 deg) | 87.9, 76.1 and 87.5, 75.8 (-0.5 %, -0.4 deg) | 0 |
| ff_hot | 63.4, 73.5 and 63.4, 74.8 (+0.1 %, +1.3 deg) | 94.5, 65.8 and 96.3, 65.7 (+1.9 %, -0.1 deg) | 96.3, 65.2 and 96.8, 65.3 (+0.6 %, +0.1 deg) | 0 |

| corner | t_tr up, down (ns) | t_model up, down (ns) | error up, down | t_err_small_pct | code_err_pct | bench time (s) |
|---|---|---|---|---|---|---|
| tt | 17.0, 26.2 | 19.3, 25.0 | 14.1 %, 4.6 % | **24.6 %** | below 0.01 % | 166 |
| ss_cold | 23.4, 30.9 | 24.2, 29.7 | 3.6 %, 3.8 % | 5.4 % | below 0.01 % | 174 |
| ss_hot | 24.4, 34.9 | 25.6, 34.5 | 5.0 %, 1.3 % | 3.2 % | below 0.01 % | 148 |
| ff_hot | 15.7, 18.1 | 14.0, 15.9 | 10.6 %, 12.1 % | **31.5 %** | below 0.01 % | 164 |

| corner | sr1_up, sr1_dn (uA/ns) | sr1_return_up, sr1_return_dn (uA/ns) | the same, 90 to 10 % | the same, slower ramp | replay rms, steps and ramp (%) | q1 point, band |
|---|---|---|---|---|---|---|
| tt | 121, 124 | 81.2, 50.9 | 75.3, 46.3 | 74.9, 45.2 | 5.8, 5.2 | 0.876, 0.850 |
| ss_cold | 126, 131 | 88.4, 65.5 | 81.1, 63.1 | 64.0, 18.9 | 3.2, 5.5 | 0.872, 0.830 |
| ss_hot | 115, 107 | 76.8, 52.6 | 74.9, 50.1 | 10.4, 17.9 | 3.9, 4.2 | 0.864, 0.830 |
| ff_hot | 125, 127 | 91.3, 36.6 | 86.8, 35.4 | 74.6, 44.1 | 5.1, 3.7 | 0.802, 0.784 |

The values of `code_err_pct` (5e-7 to 0.0037 %) lie below what the solver resolves with its relative
tolerance of 1e-4 on a 0.1 to 0.4 V sample, so the table gives them as below 0.01 %, and row
all_code_settling is met at every corner.

Every card stands, row model_agreement is met at every corner with 14.1 % at tt its closest, and row
model_small_step_agreement misses at tt and ff_hot. When kd_boost was drawn and its loops made faster,
the transistors' rising step at tt got 1.6 ns shorter and now overshoots by 22 mV before it settles,
while the model, with its input capacitances taken at the crossover alone, approached from below and
missed model_agreement at tt with 15.9 % (model bench in `make test` on commit aabdd80, both blocks
extracted, for every figure here marked before). The capacitance between the inputs grows by 11 % from the
crossover to twice it, where a step rings, and the card now fits the input capacitances and their lead
over that band: cdiff at tt rose from 130 fF before to 136 fF, the model's crossover came within 2 % of the
transistors' at every level and corner (within 4.3 % before), and the rising step at tt came to
14.1 %. On the 20 mV steps the model's closed loop still passes more of the source than the transistors' near
twice the crossover (0.77 against 0.72 of the source at 196 MHz, OUT = 0.40 V, tt; an AC run of the model bench's step decks outside the benches, with the card of the clean-clone CI run of commit a822a92),
so those settle later than theirs. `doc/failures.md` records the attempts.

The return slews move little with the window (4 to 8 %), but up to a factor of seven with the slower
ramp (ss_hot), because a pair held steered for longer pulls the booster nodes further away. The card
keeps the ramp at the slew that Cc allows, the slew of the closed loop.

`make model_grid` on commit 7ce395d ran all 4032 steps at every corner, each card standing, and every
corner's worst error lies below 0.01 % (`doc/model_grid.md`), so no step comes near 0.1 %.

The planted fault `miller_cap_doubled` draws Cc at twice its area. The stage 2 block run carries it
into the card, and row all_code_settling catches it at every corner with 0.17 to 1.49 % against 0.1 %
(the fault run of `make test` on commit aabdd80).
