* Kudzu-drive column driver with its sequencer
.subckt kd_top VDD VSS DVDD VIN OUT IREF CLK RST_N PD_REQ TRK_REQ TRK TRK_N RDY

* driver in unity gain
XA VDD VSS VIN OUT OUT IREF PD kd_opamp

* sequencer on the logic supply
XSEQ CLK RST_N PD_REQ TRK_REQ PD TRK TRK_N RDY DVDD VSS kd_seq

* wire loads
XCWPD PD VSS cparasitic c=20f
XCWTRK TRK VSS cparasitic c=15f
XCWTRKN TRK_N VSS cparasitic c=15f
.ends kd_top
