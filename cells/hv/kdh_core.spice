* Kudzu-drive hv matched core
.subckt kdh_core VDDH VSS INP INN VBP VCASP VBN VCASN O1 PD

* tail
XTAIL T VBP VDDH VDDH sg13_hv_pmos w=200u l=1u ng=40 $ 20 VBP units, 200 uA for 100 V/us into Cc

* composite inputs, lower devices in the well on T
XLP XP INP T T sg13_hv_pmos w=72u l=0.45u ng=12 $ same W/L as upper, so it stays in triode; 72u brings the offset sigma under 4 mV (60u gave 4.07)
XLN XN INN T T sg13_hv_pmos w=72u l=0.45u ng=12 $ same W/L as upper, so it stays in triode; 72u brings the offset sigma under 4 mV (60u gave 4.07)

* composite inputs, upper devices in own wells
XUP F1 INP XP XP sg13_hv_pmos w=72u l=0.45u ng=12 $ short L for the lower Vth at the top window; width as the lower device
XUN F2 INN XN XN sg13_hv_pmos w=72u l=0.45u ng=12 $ short L for the lower Vth at the top window; width as the lower device

* folding sinks
XSK1 F1 VBN VSS VSS sg13_hv_nmos w=250u l=1u ng=50 $ 25 VBN units, more than the tail so the slew is I_tail/Cc
XSK2 F2 VBN VSS VSS sg13_hv_nmos w=250u l=1u ng=50 $ 25 VBN units, more than the tail so the slew is I_tail/Cc

* folding cascodes
XCN1 O1 VCASN F1 VSS sg13_hv_nmos w=150u l=0.5u ng=30 $ 15 VCASN units at 150 uA
XCN2 G VCASN F2 VSS sg13_hv_nmos w=150u l=0.5u ng=30 $ 15 VCASN units at 150 uA

* wide-swing mirror, diode on the INN side
XMP1 M1 G VDDH VDDH sg13_hv_pmos w=150u l=1u ng=30 $ 15 VBP units at 150 uA
XMP2 M2 G VDDH VDDH sg13_hv_pmos w=150u l=1u ng=30 $ 15 VBP units at 150 uA
XCP1 O1 VCASP M1 VDDH sg13_hv_pmos w=150u l=0.5u ng=30 $ 15 VCASP units at 150 uA
XCP2 G VCASP M2 VDDH sg13_hv_pmos w=150u l=0.5u ng=30 $ 15 VCASP units at 150 uA

* park switches
* Park the mirror gate at VSS. The cascodes on VCASP and VCASN are off while parked,
* so G at VSS draws nothing from VDDH.
XST T PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum, holds the inputs off
XSO O1 PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum, O1 is the dominant node
XSG G PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ minimum, mirror gate node

.ends kdh_core
