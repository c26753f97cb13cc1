* Kudzu-drive hv two-stage amplifier
.subckt kdh_opamp VDDH VSS INP INN OUT IREF PD

* amplifier stages
XS1 VDDH VSS INP INN VBP VCASP VBN VCASN O1 PD kdh_core
XS2 VDDH VSS O1 OUT VBP PD kdh_stage2

* bias and start-up
XB VDDH VSS IREF VBN VCASN VBP VCASP PD PDB kdh_bias
XSU VDDH VSS VBP VCASN PD kdh_startup

* inter-block wire loads
XCWO1 O1 VSS cparasitic c=10f
XCWOUT OUT VSS cparasitic c=20f
XCWINN INN VSS cparasitic c=10f
XCWVBN VBN VSS cparasitic c=15f
XCWVCASN VCASN VSS cparasitic c=15f
XCWVBP VBP VDDH cparasitic c=15f
XCWVCASP VCASP VDDH cparasitic c=15f
XCWPD PD VSS cparasitic c=20f
XCWPDB PDB VSS cparasitic c=20f
.ends kdh_opamp
