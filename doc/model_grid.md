# Settling of every step between codes

The Verilog-A model (model/kd_driver.va) takes every step between the codes of a 64-level grid from 0.10 to 0.40 V (4032 steps) at each corner. Each step comes through the 10 kOhm source with a 1 ns edge and drives the transistor kd_sampler with its switch closed. The model card of each corner comes from the model bench, which fits it to block runs of the transistors at that corner with kd_core extracted. The error is read on CS 50 ns after the edge starts, relative to the final value as in the settling row, and the final value is the mean of the last 5 ns of a 200 ns run.

These figures come from the model, not from the transistors. This file and `model_grid.csv` are written by `scripts/model_grid.py` on commit a8814b8 and are not edited by hand. To make them again, run `make model_grid`. CI runs a 16-level subset of the same grid in the model bench, held by the row all_code_settling.

| corner | a0 (dB) | ugb (MHz) | pm (deg) | fz (MHz) | slew rise, fall (V/us) | rout (Ohm) | worst error (%) | worst step (V) | steps above 0.1 % | run time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 89.0 | 192.3 | 106.0 | 44.3 | 63.2, 100.5 | 188 | 0.000428 | 0.4000 to 0.1000 | 0 | 237 |
| ss_cold | 88.7 | 268.0 | 105.4 | 37.5 | 63.5, 98.0 | 177 | 0.00377 | 0.4000 to 0.1000 | 0 | 230 |
| ss_hot | 83.3 | 157.4 | 107.4 | 37.1 | 57.6, 86.6 | 214 | 0.00712 | 0.4000 to 0.1000 | 0 | 201 |
| ff_hot | 86.1 | 158.3 | 101.5 | 51.3 | 65.2, 103.5 | 193 | 0.000276 | 0.1333 to 0.1000 | 0 | 207 |

The card's ugb and pm are the model's own parameters, fitted so that the model's loop with the kd_sampler crosses over at the transistors' frequency and margin at OUT = 0.25 V. The model bench prints the transistors' own figures.
