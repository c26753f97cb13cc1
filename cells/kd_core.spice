* Kudzu-drive matched core
.subckt kd_core VDD VSS INP INN VBP VCASP VBN O1 F1 F2 CG1 CG2 PD

* tail
XTAIL T VBP VDD VDD sg13_lv_pmos w=40u l=0.5u ng=10 $ IC near 7 at ss_cold, still saturated at Vsd 0.13 V

* composite inputs, lower devices in the well on T
XLP XP INP T T sg13_lv_pmos w=120u l=0.2u ng=24 $ same W/L as upper, triode at Vsd 30 mV
XLN XN INN T T sg13_lv_pmos w=120u l=0.2u ng=24 $ same W/L as upper, triode at Vsd 30 mV

* composite inputs, upper devices in own wells
XUP F1 INP XP XP sg13_lv_pmos w=120u l=0.2u ng=24 $ Vsg 0.48 V at ss_cold, gm/Id 16 at ss_hot
XUN F2 INN XN XN sg13_lv_pmos w=120u l=0.2u ng=24 $ Vsg 0.48 V at ss_cold, gm/Id 16 at ss_hot

* folding sinks
XSK1 F1 VBN VSS VSS sg13_lv_nmos w=150u l=1u ng=30 $ gm/Id 17, saturated by 38 mV or more with F on REF
XSK2 F2 VBN VSS VSS sg13_lv_nmos w=150u l=1u ng=30 $ gm/Id 17, saturated by 38 mV or more with F on REF

* regulated folding cascodes
XCN1 O1 CG1 F1 VSS sg13_lv_nmos w=45u l=0.5u ng=12 $ lower Vdsat for O1 near 0.32 V at ff_hot, its gate load sets the booster speed; 12 fingers, drawn ABBA in units of 6
XCN2 G CG2 F2 VSS sg13_lv_nmos w=45u l=0.5u ng=12 $ lower Vdsat for O1 near 0.32 V at ff_hot, its gate load sets the booster speed; 12 fingers, drawn ABBA in units of 6

* wide-swing mirror, diode on the INN side
XMP1 M1 G VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 $ bias unit, 4u per 10 uA; 4 fingers, drawn ABBA in units of 2
XMP2 M2 G VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 $ bias unit, 4u per 10 uA; 4 fingers, drawn ABBA in units of 2
XCP1 O1 VCASP M1 VDD sg13_lv_pmos w=20u l=0.5u ng=4 $ bias unit, 4u per 10 uA; 4 fingers, drawn ABBA in units of 2
XCP2 G VCASP M2 VDD sg13_lv_pmos w=20u l=0.5u ng=4 $ bias unit, 4u per 10 uA; 4 fingers, drawn ABBA in units of 2

* park switches
* Park the mirror gate at VSS, not VDD. With G at VDD the INN-side cascode leaks
* about 0.9 uA from G into the biased sink at ff_hot, while at VSS only the parked
* pmos cascodes see the supply.
XST T PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, holds inputs off
XSO O1 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, O1 is the dominant node
XSXP XP PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, fast node
XSXN XN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, fast node
XSG G PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, mirror gate node

.ends kd_core
