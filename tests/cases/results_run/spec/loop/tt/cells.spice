* The cells of bench
* kd_core, extracted by Magic
.subckt kd_core VDD VSS INP INN VBP VCASP VBN O1 F1 F2 CG1 CG2 PD
.ends
