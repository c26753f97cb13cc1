* Kudzu-drive hv start-up
.subckt kdh_startup VDDH VSS VBP VCASN PD

* kick VCASN up and VBP down
XMINJ INJ SENSE VDDH VDDH sg13_hv_pmos w=1u l=1u ng=1 $ about 30 uA into VCASN, source on VDDH so the wake edge does not couple into SENSE
XMEN VCASN PD INJ VDDH sg13_hv_pmos w=1u l=0.4u ng=1 $ series switch, off when parked
XMPULL VBP KICK VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ about 150 uA, slews the VBP load at 60 mV/ns

* sense the running loop
XMSENSE SENSE VBP VDDH VDDH sg13_hv_pmos w=10u l=1u ng=2 $ one VBP unit, 10 uA once the loop runs
XMKEEP SENSE KICK VSS VSS sg13_hv_nmos w=0.3u l=40u ng=1 $ about 1 uA until KICK falls, so the latch trips just above the final VBP
XMRST SENSE PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ clears the latch while parked

* kick enable, NOR of PD and SENSE
XMKP2 KICKP SENSE VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1 $ on top, so the wake edge does not couple into SENSE
XMKP1 KICK PD KICKP VDDH sg13_hv_pmos w=1u l=0.4u ng=1 $ arms the kick on a slow ramp and at wake
XMKN1 KICK SENSE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ ends the kick as soon as the latch trips
XMKN2 KICK PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ holds the kick off when parked

.ends kdh_startup
