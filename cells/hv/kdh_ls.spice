* Kudzu-drive hv level shifter
.subckt kdh_ls DVDD VDDH VSS A Y YB

* input inverter on DVDD
XMINN AB A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     $ drives one pull-down gate within about 30 ps
XMINP AB A DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1   $ twice the NMOS for a balanced edge

* pull-downs from DVDD logic
XMDA HAB A VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2     $ twice the width that still flips at DVDD 1.08 V, VDDH 3.6 V, sf, -40 C
XMDB HA AB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2     $ matches XMDA

* cross-coupled loads
XMLA HAB HA VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1   $ weak enough to lose to the pull-down, strong enough for 0.6 ns at fs, 3.0 V, 85 C
XMLB HA HAB VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1   $ matches XMLA

* Y from HAB through three inverters
XMY1N Y1 HAB VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1    $ low threshold: answers the late rising node early and the early falling node late
XMY1P Y1 HAB VDDH VDDH sg13_hv_pmos w=0.55u l=0.4u ng=1  $ sets that threshold, holds the skew within 50 ps at every corner
XMY2N Y2 Y1 VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1     $ fanout of about 2.5
XMY2P Y2 Y1 VDDH VDDH sg13_hv_pmos w=2.4u l=0.4u ng=1    $ twice the NMOS
XMY3N Y Y2 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2        $ drives the sampler NMOS gate and its route, about 35 fF
XMY3P Y Y2 VDDH VDDH sg13_hv_pmos w=6u l=0.4u ng=2       $ twice the NMOS

* YB from HA through three matched inverters
XMB1N YB1 HA VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1    $ matches XMY1N
XMB1P YB1 HA VDDH VDDH sg13_hv_pmos w=0.55u l=0.4u ng=1  $ matches XMY1P
XMB2N YB2 YB1 VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1   $ matches XMY2N
XMB2P YB2 YB1 VDDH VDDH sg13_hv_pmos w=2.4u l=0.4u ng=1  $ matches XMY2P
XMB3N YB YB2 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2      $ matches XMY3N, drives the sampler PMOS gate
XMB3P YB YB2 VDDH VDDH sg13_hv_pmos w=6u l=0.4u ng=2     $ matches XMY3P

* wire loads
XCWAB AB VSS cparasitic c=2f
XCWHA HA VSS cparasitic c=2f
XCWHAB HAB VSS cparasitic c=2f
XCWY1 Y1 VSS cparasitic c=2f
XCWYB1 YB1 VSS cparasitic c=2f
XCWY2 Y2 VSS cparasitic c=3f
XCWYB2 YB2 VSS cparasitic c=3f
.ends kdh_ls
