* kd_startup
.subckt kd_startup VDD VSS VBP VCASN PD

* kick VCASN up and VBP down
XMEN INJ PD VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 $ series switch, 0.5u for low parked leakage
XMINJ VCASN SENSE INJ VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ about 50 uA into VCASN
XMPULL VBP KICK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pulls VBP down until the sense latch trips

* sense the running loop
XMSENSE SENSE VBP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 $ one VBP unit, about 10 uA once the loop runs
XMKEEP SENSE KICK VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 $ about 10 uA until KICK falls, so the latch trips once VBP is down at its running level; the kick alone takes it there if IREF is off
XMRST SENSE PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ its leakage outweighs the sense device while VDD ramps

* kick enable
XMKP1 KICKP PD VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 $ strong pull-up arms the kick on a slow ramp
XMKP2 KICK SENSE KICKP VDD sg13_lv_pmos w=1u l=0.3u ng=1 $ strong pull-up arms the kick on a slow ramp
XMKN1 KICK VCASN VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak, so a low VCASN keeps the kick armed
XMKN2 KICK PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds the kick off when parked

.ends kd_startup
