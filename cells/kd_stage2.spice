* Kudzu-drive output stage
.subckt kd_stage2 VDD VSS O1 OUT VBP2 PD

* common source
XMN OUT O1 VSS VSS sg13_lv_nmos w=72u l=0.3u ng=12    $ 350 uA near gm/Id 15 keeps O1 near 0.35 V, short L for the O1 window

* current-source load
XMP OUT VBP2 VDD VDD sg13_lv_pmos w=87.5u l=0.3u ng=35  $ 35 units of the VBP2 reference, 350 uA for slew into 2 pF plus Cc

* Miller compensation
XCC O1 ZC cap_cmim w=34.5u l=34.5u                    $ 1.79 pF, crossover near 74 MHz at tt and 58 MHz at ss_hot, leaves 60 deg or more for the drawn core
XRZ ZC OUT VSS rppd w=1u l=6u                         $ about 1.6 kOhm, its zero near the crossover lifts the phase margin over the load pole, kept with Cc so the zero tracks the crossover

* park switch
XSOUT OUT PD VSS VSS sg13_lv_nmos w=2u l=0.13u        $ holds OUT at VSS while parked, small to keep OUT light

* wire loads
XCWOUT OUT VSS cparasitic c=15f
XCWO1 O1 VSS cparasitic c=8f
.ends kd_stage2
