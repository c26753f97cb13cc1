* Kudzu-drive input stage
.subckt kd_stage1 VDD VSS INP INN VBP VCASP VCASN VBN O1 PD PDB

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
XCN1 O1 CG1 F1 VSS sg13_lv_nmos w=45u l=0.5u ng=15 $ lower Vdsat for O1 near 0.32 V at ff_hot, its gate load sets the booster speed
XCN2 G CG2 F2 VSS sg13_lv_nmos w=45u l=0.5u ng=15 $ lower Vdsat for O1 near 0.32 V at ff_hot, its gate load sets the booster speed

* folding-node reference
* Take REF from transistors only. A short dense diode against a long wide follower
* puts REF one sink saturation voltage plus about 40 mV up at every corner, with no
* resistor in the path. VCASN stays on the port list for the bias interface.
XRFP RG VBP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 $ one VBP unit
XRFG RG RG VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ short for a high Vth, tracks the sink Vdsat against the 1u follower
XRFF RFD VBP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ two VBP units against one sink unit, so the sink sets the current
XRFC RFD RG REF VSS sg13_lv_nmos w=35u l=1u ng=7 $ sink length and fingers, its width sets the 40 mV margin
XRFS REF VBN VSS VSS sg13_lv_nmos w=15u l=1u ng=3 $ one VBN unit

* cascode boosters
* Keep the pair wells on VDD. The body effect lifts BT by about 0.1 V, which keeps
* the pair saturated against the cascode gate at ss_hot.
XBT1 BT1 VBP VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ four VBP units, unity gain near 0.3 GHz into the cascode gate
XBI1 CG1 F1 BT1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ saturated by 26 mV or more with the wider cascode
XBR1 BD1 REF BT1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ matches XBI1
XBD1 BD1 BD1 VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ long for booster gain at ss_hot with bcs passives
XBL1 CG1 BD1 VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ matches XBD1
XBT2 BT2 VBP VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ four VBP units, unity gain near 0.3 GHz into the cascode gate
XBI2 CG2 F2 BT2 VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ saturated by 26 mV or more with the wider cascode
XBR2 BD2 REF BT2 VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ matches XBI2
XBD2 BD2 BD2 VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ long for booster gain at ss_hot with bcs passives
XBL2 CG2 BD2 VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ matches XBD2

* wide-swing mirror, diode on the INN side
XMP1 M1 G VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5 $ bias unit, 4u per 10 uA
XMP2 M2 G VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5 $ bias unit, 4u per 10 uA
XCP1 O1 VCASP M1 VDD sg13_lv_pmos w=20u l=0.5u ng=5 $ bias unit, 4u per 10 uA
XCP2 G VCASP M2 VDD sg13_lv_pmos w=20u l=0.5u ng=5 $ bias unit, 4u per 10 uA

* park switches
* Park the mirror gate at VSS, not VDD. With G at VDD the INN-side cascode leaks
* about 0.9 uA from G into the biased sink at ff_hot, while at VSS only the parked
* pmos cascodes see the supply. PDB is kept on the port list for the bias interface.
XST T PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, holds inputs off
XSO O1 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, O1 is the dominant node
XSXP XP PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, fast node
XSXN XN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, fast node
XSG G PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, mirror gate node
XSC1 CG1 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, cascode gate
XSC2 CG2 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, cascode gate

* wire loads
XCWT T VSS cparasitic c=10f
XCWXP XP VSS cparasitic c=5f
XCWXN XN VSS cparasitic c=5f
XCWF1 F1 VSS cparasitic c=5f
XCWF2 F2 VSS cparasitic c=5f
XCWO O1 VSS cparasitic c=10f
XCWCG1 CG1 VSS cparasitic c=5f
XCWCG2 CG2 VSS cparasitic c=5f
XCWBT1 BT1 VDD cparasitic c=3f
XCWBT2 BT2 VDD cparasitic c=3f
XCWBD1 BD1 VSS cparasitic c=3f
XCWBD2 BD2 VSS cparasitic c=3f
XCWREF REF VSS cparasitic c=5f
XCWRG RG VSS cparasitic c=3f
.ends kd_stage1
