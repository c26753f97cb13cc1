* Kudzu-drive hv output stage
.subckt kdh_stage2 VDDH VSS O1 OUT VBP PD

* common source
XMN OUT O1 VSS VSS sg13_hv_nmos w=200u l=0.45u ng=40 $ 450 uA near gm/Id 13, minimum L keeps O1 low for the bottom window

* current-source load
XMP OUT VBP VDDH VDDH sg13_hv_pmos w=450u l=1u ng=90 $ 45 VBP units, 450 uA for 100 V/us into 2.2 pF plus Cc

* Miller compensation
XCC O1 ZC cap_cmim w=31.6u l=31.6u $ 1.5 pF, 200 uA of tail gives 130 V/us
XRZ ZC OUT VSS rppd w=1u l=6u $ about 1.6 kOhm, its zero near the crossover lifts the phase margin over the load pole

* park switch
XSOUT OUT PD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ holds OUT at VSS while parked, small to keep OUT light

* wire loads
XCWOUT OUT VSS cparasitic c=15f
XCWO1 O1 VSS cparasitic c=8f
.ends kdh_stage2
