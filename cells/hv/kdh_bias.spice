* Kudzu-drive hv bias
.subckt kdh_bias VDDH VSS IREF VBN VCASN VBP VCASP PD PDB

* reference diode
XRREF IREF XREF VSS rppd w=0.5u l=84u $ 44k drops 0.44 V so the reference drain sits near the sink drains
XMREF XREF VBN VSS VSS sg13_hv_nmos w=10u l=1u ng=2 $ one VBN unit at the bench 10 uA
XRGATE IREF VBN VSS rppd w=1u l=0.5u $ short link between pin and bias net, 0.13k
XCNEUT VCASP VBN cap_cmim w=7.5u l=7.5u $ 60 fF, VCASP falling at wake cancels the sink channel charge kicked onto VBN

* VBP diode
XMBPS SBP VBN VSS VSS sg13_hv_nmos w=50u l=1u ng=10 $ five VBN units, 50 uA slews the VBP load
XMBPE SBP PDB FBP VSS sg13_hv_nmos w=20u l=0.45u ng=2 $ series switch, wide so the sink drain matches the core
XMBPC VBP VCASN FBP VSS sg13_hv_nmos w=50u l=0.5u ng=10 $ five VCASN units
XMBPD VBP VBP VDDH VDDH sg13_hv_pmos w=50u l=1u ng=10 $ five VBP units

* VCASN diode
XMCNF CNF VBP VDDH VDDH sg13_hv_pmos w=20u l=1u ng=4 $ two VBP units, 20 uA
XMCNE CNF PD VCASN VDDH sg13_hv_pmos w=10u l=0.4u ng=2 $ series switch, minimum length
XMCND VCASN VCASN CNS VSS sg13_hv_nmos w=20u l=0.5u ng=4 $ two VCASN units, replica of the core cascode
XMCNL CNS VCASN VSS VSS sg13_hv_nmos w=2.5u l=1u ng=1 $ triode, drops the sink drain voltage and tracks its saturation voltage

* VCASP diode
XMCPS SCP VBN VSS VSS sg13_hv_nmos w=30u l=1u ng=6 $ three VBN units, 30 uA
XMCPE SCP PDB VCASP VSS sg13_hv_nmos w=10u l=0.45u ng=2 $ series switch, off when parked
XMCPD VCASP VCASP CPS VDDH sg13_hv_pmos w=30u l=0.5u ng=6 $ three VCASP units
XMCPL CPS VCASP VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1 $ triode, drops the mirror drain voltage and tracks its saturation voltage

* park switches
XMPKBP VBP PDB VDDH VDDH sg13_hv_pmos w=4u l=0.4u ng=1 $ parks the VBP load within a few ns
XMPKCP VCASP PDB VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1 $ parks within a few ns
XMPKCF CNF PDB VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u ng=1 $ only holds the node between the feed and its switch
XMPKCN VCASN PD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ parks within a few ns

* PD inverter
XMINVP PDB PD VDDH VDDH sg13_hv_pmos w=4u l=0.4u ng=1 $ 1 ns edge into the switch gates
XMINVN PDB PD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ 1 ns edge into the switch gates

.ends kdh_bias
