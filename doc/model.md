# Driver model

`model/kd_driver.va` is a continuous-time Verilog-A model of the driver, compiled by OpenVAF with
`make model` into `build/model/kd_driver.osdi`. It stands in for kd_opamp where a run is too long for
transistors, such as the settling of every step between codes and the logic's bench. It never stands
in for a block in a row that the specification holds on transistors.

## Equations

The differential input, with the offset added, passes a transconductor whose current is limited by a
tanh to the slew current of each edge. That current drives an integrating node (1 pF, normalised) with
a resistor for the DC gain, which sets the dominant pole. A lead-lag stage follows, whose zero stands
for the nulling resistor and whose pole is placed so that the gain crosses over at `ugb` with the
margin `pm`. The output drives OUT through `rout`, so the real load adds its own pole. The inputs carry
a capacitance to VSS and one between them. The second one matters, because while the output slews it
kicks the column line through the 10 kOhm source, and the transistors do the same.

| port | function |
|---|---|
| inp, inn | inputs |
| out | output, through rout |
| vdd, vss | supply, vss is the reference of every node |
| pd | parks the model above vdd/2 |

| parameter | unit | meaning |
|---|---|---|
| a0_db | dB | DC gain |
| ugb | Hz | unity-gain frequency of the model's own gain, without rout and the load |
| pm | deg | phase margin of that gain at ugb, the zero included |
| fz | Hz | zero of the nulling resistor |
| sr_rise, sr_fall | V/s | slew rate of the integrating node on a rising and a falling output |
| rout | Ohm | output resistance |
| vos | V | input offset, added at inp |
| cin | F | capacitance of each input to vss |
| cdiff | F | capacitance between the inputs |
| t_wake, t_park | s | time constants of release and park |

Load the model in a deck with `pre_osdi` in a `.control` block at the top, and give the card on the
`.model` line (OSDI parameters are not read from the instance):

```
.control
pre_osdi build/model/kd_driver.osdi
.endc
.model kdm kd_driver a0_db=89 ugb=192e6 pm=106 fz=44e6 ...
N1 VIN OUT OUT VDD 0 PD kdm
```

## Model bench

The command bench `model` (`scripts/model_bench.py`, measurements in `scripts/model_measure.py`) makes
the card at each corner from block runs of the transistors, with kd_core extracted, and compares the
model with them. Run one corner with `signoff sim signoff/kudzu.toml model --corner tt`. It takes about
a minute per corner on one thread.

| card value | block run of the transistors |
|---|---|
| a0_db | loop-break at OUT = 0.25 V, the gain at 10 Hz |
| fz, rout | the same two injection runs, solved for the amplifier's open-loop output impedance and differential gain, rout at the loop's crossover and fz from a lead-lag fit up to 1.5 times the crossover |
| cin, cdiff | input admittance with the loop closed, and the column line's answer to the injection, at 1 MHz |
| vos | OUT less VIN at the operating point with OUT = 0.25 V |
| sr_rise, sr_fall | largest slope of OUT over 1 ns on the 0.10 to 0.40 V step and its reverse |
| ugb, pm | fitted by loop-breaks of the model with the same source and the transistor kd_sampler, until its loop crosses over within 0.1 % of the transistors' frequency and within 0.05 deg of their margin |

The card is taken at OUT = 0.25 V, the middle of the step. The loop-break also runs at 0.10 and 0.40 V
and prints those figures (`a0_p100_db` and so on). Then the transistors and the model each take the
0.10 to 0.40 V step and its reverse, from the 10 kOhm source with a 1 ns edge into the transistor
kd_sampler with its switch closed, as in the settle bench. The settling time to 0.1 % of the final
value is read on CS for each direction. `t_err_up_pct` and `t_err_down_pct` are the model's error on
each direction, in % of the transistors' settling time on the same direction. `t_err_pct` is the
worse of the two (row model_agreement, at most 15 %), and `t_tr_ns` and `t_model_ns` are the
transistors' and the model's settling times on that direction, so `t_err_pct` is always their
difference in % of `t_tr_ns`. The bench also prints all four times (`t_tr_up_ns` and so on) and names
the worse direction in its log.

The model then takes the 240 steps between 16 levels of the code grid, each into its own transistor
kd_sampler. `code_err_pct` is the worst error 50 ns after the edge, in % of the final value (row
all_code_settling, at most 0.1 %). The 16 levels are picked from the 64-level grid of
`make model_grid`, whose results are in `doc/model_grid.md`.

The bench writes in its run folder `card.txt` (the card used), `step_up.csv` and `step_down.csv`
(CS of the transistors and of the model on a common 0.05 ns grid, time from the source edge) and
`codes.csv` (every step of the grid with its error). It exits non-zero when a simulation fails or a
value cannot be taken, and prints nothing then.

## Results

The table gives the bench's figures from `signoff sim signoff/kudzu.toml model` at each corner, run
by `make model_grid` on the commit named in `doc/model_grid.md`, with kd_core extracted and the other
blocks as schematics. The settling times come from the transistors and the model as named, and
`code_err_pct` from the model alone. Errors under about 0.001 % (1 uV on a 0.10 V final value) are at
the simulator's resolution, so a step can read a little differently in the CI subset and in the
64-level grid.

| corner | t_tr up, down (ns) | t_model up, down (ns) | t_err up, down (%) | t_err_pct | code_err_pct | bench time (s) |
|---|---|---|---|---|---|---|
| tt | 18.6, 26.0 | 23.0, 28.6 | 23.5, 10.2 | 23.5 % | 0.00067 % | 59 |
| ss_cold | 23.4, 30.8 | 26.8, 33.3 | 14.6, 7.9 | 14.6 % | 0.0036 % | 66 |
| ss_hot | 23.3, 34.9 | 29.2, 36.1 | 25.7, 3.4 | 25.7 % | 0.0072 % | 52 |
| ff_hot | 21.5, 20.2 | 16.0, 22.8 | 25.4, 12.9 | 25.4 % | 3.7e-05 % | 47 |

The rising step misses row model_agreement at tt, ss_hot and ff_hot, where the model settles about
a quarter too slowly at tt and ss_hot and a quarter too fast at ff_hot. The falling step is within
13 % at every corner. `doc/failures.md` records what was tried.

The next table gives the transistors' figures behind each card, from the loop-break at OUT = 0.25 V
and the step. The card's own ugb and pm are fitted from these and are listed in `doc/model_grid.md`.

| corner | a0 (dB) | ugb (MHz) | pm (deg) | fz (MHz) | slew rise, fall (V/us) | rout (Ohm) | vos (mV) | cin, cdiff (fF) |
|---|---|---|---|---|---|---|---|---|
| tt | 89.0 | 104.7 | 66.4 | 44.3 | 63.2, 100.5 | 188 | -0.146 | 53, 129 |
| ss_cold | 88.7 | 127.0 | 65.8 | 37.5 | 63.5, 98.0 | 177 | -0.009 | 54, 126 |
| ss_hot | 83.3 | 92.0 | 68.4 | 37.1 | 57.6, 86.6 | 214 | -0.085 | 53, 124 |
| ff_hot | 86.1 | 96.1 | 61.3 | 51.3 | 65.2, 103.5 | 193 | -0.423 | 55, 133 |

The planted fault `miller_cap_doubled` draws Cc at twice its area. The card follows the transistors.
At tt they settle in 46.9 and 61.4 ns on the rising and falling step, and the model is within 7.2 and
1.6 % of them. The row all_code_settling misses with 0.40 % at tt against 0.1 % (`signoff sim` of the
model bench at tt on a patched copy of commit a8814b8). The same fault missed the row with 0.77 % at
ss_cold, 1.22 % at ss_hot and 0.12 % at ff_hot in the runs of the previous bench, whose model and
steps between codes are unchanged. Those three corners were not run again.
