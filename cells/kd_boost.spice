* Kudzu-drive cascode boosters
.subckt kd_boost VDD VSS F1 F2 CG1 CG2 VBP VBN PD

* folding-node reference
* Take REF from transistors only. A short dense diode against a long wide follower
* puts REF one sink saturation voltage plus about 30 mV up at every corner, with no
* resistor in the path.
XRFP RG VBP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 $ one VBP unit
XRFG RG RG VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ short for a high Vth, tracks the sink Vdsat against the 1u follower
XRFF RFD VBP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ two VBP units against one sink unit, so the sink sets the current
XRFC RFD RG REF VSS sg13_lv_nmos w=25u l=1u ng=5 $ sink length and fingers, its width shares the bottom window between the sinks and the cascode under O1 at ff_hot
XRFS REF VBN VSS VSS sg13_lv_nmos w=15u l=1u ng=3 $ one VBN unit

* cascode boosters
* Keep the pair wells on VDD. The body effect lifts BT by about 0.1 V, which keeps
* the pair saturated against the cascode gate at ss_hot.
XBT1 BT1 VBP VDD VDD sg13_lv_pmos w=24u l=0.5u ng=6 $ six VBP units, crossover near 0.18 GHz, about twice the main loop's
XBI1 CG1 F1 BT1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ saturated by 26 mV or more with the wider cascode
XBR1 BD1 REF BT1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ matches XBI1
XBD1 BD1 BD1 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 $ 4 um2 for offset, short to keep the mirror pole well above the crossover
XBL1 CG1 BD1 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 $ matches XBD1
XBT2 BT2 VBP VDD VDD sg13_lv_pmos w=24u l=0.5u ng=6 $ six VBP units, crossover near 0.18 GHz, about twice the main loop's
XBI2 CG2 F2 BT2 VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ saturated by 26 mV or more with the wider cascode
XBR2 BD2 REF BT2 VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ matches XBI2
XBD2 BD2 BD2 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 $ 4 um2 for offset, short to keep the mirror pole well above the crossover
XBL2 CG2 BD2 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 $ matches XBD2

* booster compensation
* Load each cascode gate with 63 fF beside the cascode's own gate, which is most of the
* load, so the tail current rather than Cb sets the crossover.
XCB1 CG1 VSS cap_cmim w=6.5u l=6.5u $ 63 fF, booster loop 49 deg or more with both blocks drawn
XCB2 CG2 VSS cap_cmim w=6.5u l=6.5u $ 63 fF, matches XCB1

* park switches
XSC1 CG1 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, cascode gate
XSC2 CG2 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, cascode gate

.ends kd_boost
