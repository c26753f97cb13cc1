# Settling of every step between codes

The Verilog-A model (model/kd_driver.va) takes every step between the codes of a 64-level grid from 0.10 to 0.40 V (4032 steps) at each corner. Each step comes through the 10 kOhm source with a 1 ns edge and drives the transistor kd_sampler with its switch closed. The model card of each corner comes from the model bench, which fits it to block runs of the transistors at that corner with kd_core extracted. The error is read on CS 50 ns after the edge starts, relative to the final value as in the settling row, and the final value is the mean of the last 5 ns of a 200 ns run.

These figures come from the model, not from the transistors. This file and `model_grid.csv` are written by `scripts/model_grid.py` on commit 12719f4 and are not edited by hand. To make them again, run `make model_grid`. CI runs a 16-level subset of the same grid in the model bench, held by the row all_code_settling.

| corner | gm1 (mS) | fp1 (MHz), q1 | i1 up, down (uA) | Cc (pF), Rz (Ohm) | ip2 (uA) | worst error (%) | worst step (V) | steps above 0.1 % | run time (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.006 | 271, 0.93 | 100, 100 | 1.791, 1611 | 395 | 0.000436 | 0.1333 to 0.1000 | 0 | 361 |
| ss_cold | 1.083 | 302, 0.91 | 91, 90 | 1.969, 1753 | 357 | 0.0012 | 0.3952 to 0.4000 | 0 | 377 |
| ss_hot | 0.887 | 245, 0.89 | 102, 102 | 1.970, 1780 | 390 | 0.00329 | 0.4000 to 0.1000 | 0 | 356 |
| ff_hot | 1.011 | 261, 0.86 | 115, 115 | 1.613, 1469 | 461 | 0.000486 | 0.3667 to 0.1000 | 0 | 408 |

The card of each corner is in its run folder under the output folder of the grid. The model bench prints every value of it, with the loop of the model beside the transistors' at OUT = 0.10, 0.25 and 0.40 V.
