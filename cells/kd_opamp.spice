* Kudzu-drive two-stage amplifier
.subckt kd_opamp VDD VSS INP INN OUT IREF PD

* amplifier stages
XS1 VDD VSS INP INN VBP VCASP VCASN VBN O1 PD PDB kd_stage1
XS2 VDD VSS O1 OUT VBP2 PD kd_stage2

* bias and start-up
XB VDD VSS IREF VBN VCASN VBP VCASP VBP2 PD PDB kd_bias
XSU VDD VSS VBP VCASN PD kd_startup

* inter-block wire loads
XCWO1 O1 VSS cparasitic c=10f
XCWOUT OUT VSS cparasitic c=20f
XCWINN INN VSS cparasitic c=10f
XCWVBN VBN VSS cparasitic c=15f
XCWVCASN VCASN VSS cparasitic c=15f
XCWVBP VBP VDD cparasitic c=15f
XCWVCASP VCASP VDD cparasitic c=15f
XCWVBP2 VBP2 VDD cparasitic c=15f
XCWPD PD VSS cparasitic c=20f
XCWPDB PDB VSS cparasitic c=20f
.ends kd_opamp
