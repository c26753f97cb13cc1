* Kudzu-drive two-stage amplifier
.subckt kd_opamp VDD VSS INP INN OUT IREF PD

* amplifier stages
XS1 VDD VSS INP INN VBP VCASP VBN O1 F1 F2 CG1 CG2 PD kd_core
XBST VDD VSS F1 F2 CG1 CG2 VBP VBN PD kd_boost
XS2 VDD VSS O1 OUT VBP2 PD kd_stage2

* bias and start-up
XB VDD VSS IREF VBN VCASN VBP VCASP VBP2 PD PDB kd_bias
XSU VDD VSS VBP VCASN PD kd_startup

* inter-block wire loads
XCWF1 F1 VSS cparasitic c=5f
XCWF2 F2 VSS cparasitic c=5f
XCWCG1 CG1 VSS cparasitic c=5f
XCWCG2 CG2 VSS cparasitic c=5f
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
