* Kudzu-drive hv column driver with its sequencer and level shifters
.subckt kdh_top VDDH VSS DVDD VIN OUT IREF CLK RST_N PD_REQ TRK_REQ TRK TRK_N RDY

* driver in unity gain
XA VDDH VSS VIN OUT OUT IREF PD kdh_opamp

* sequencer on the logic supply
* Its own TRK_N output is left unloaded. Both sampler gates come from the one TRK shifter,
* so that their edges stay together.
XSEQ CLK RST_N PD_REQ TRK_REQ PDL TRKL TRKNL RDY DVDD VSS kd_seq

* level shifters to VDDH
XLSPD DVDD VDDH VSS PDL PD PDN kdh_ls
XLSTRK DVDD VDDH VSS TRKL TRK TRK_N kdh_ls

* wire loads
XCWPDL PDL VSS cparasitic c=10f
XCWTRKL TRKL VSS cparasitic c=10f
XCWTRKNL TRKNL VSS cparasitic c=5f
XCWPD PD VSS cparasitic c=20f
XCWTRK TRK VSS cparasitic c=15f
XCWTRKN TRK_N VSS cparasitic c=15f
.ends kdh_top
