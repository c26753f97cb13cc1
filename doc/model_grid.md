# Settling of every step between codes

The Verilog-A model (model/kd_driver.va) takes every step between the codes of a 64-level grid from 0.10 to 0.40 V (4032 steps) at each corner. Each step comes through the 10 kOhm source with a 1 ns edge and drives the transistor kd_sampler with its switch closed. The model card of each corner comes from the model bench, which fits it to block runs of the transistors at that corner with kd_core and kd_boost extracted. The error is read on CS 50 ns after the edge starts, relative to the final value as in the settling row, and the final value is the mean of the last 5 ns of a 200 ns run.

These figures come from the model, not from the transistors. This file and `model_grid.csv` are written by `scripts/model_grid.py` on commit 7ce395d and are not edited by hand. To make them again, run `make model_grid`. CI runs a 16-level subset of the same grid in the model bench, held by the row all_code_settling.

The solver's relative tolerance of 1e-4 resolves about 0.01 % of a 0.1 to 0.4 V sample, so a worst error below that is given as below it. It says that every step is far inside 0.1 %, and its own digits are the solver's. The per-step errors in the table beside this file carry those digits as the runs printed them.

| corner | gm1 (mS) | fp1 (MHz), q1 | i1 up, down (uA) | Cc (pF), Rz (Ohm) | ip2 (uA) | worst error (%) | worst step (V) | steps above 0.1 % | run time (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.005 | 306, 0.88 | 100, 100 | 1.791, 1611 | 395 | below 0.01 | 0.1333 to 0.1000 | 0 | 448 |
| ss_cold | 1.082 | 338, 0.87 | 91, 89 | 1.969, 1753 | 357 | below 0.01 | 0.3952 to 0.4000 | 0 | 516 |
| ss_hot | 0.886 | 275, 0.86 | 102, 102 | 1.970, 1780 | 390 | below 0.01 | 0.4000 to 0.1000 | 0 | 479 |
| ff_hot | 1.010 | 299, 0.80 | 115, 115 | 1.613, 1469 | 461 | below 0.01 | 0.3667 to 0.1000 | 0 | 532 |

The card of each corner is in its run folder under the output folder of the grid. The model bench prints every value of it, with the loop of the model beside the transistors' at OUT = 0.10, 0.25 and 0.40 V.
