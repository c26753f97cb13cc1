* Kudzu-drive bias
.subckt kd_bias VDD VSS IREF VBN VCASN VBP VCASP VBP2 PD PDB

* reference diode
XRREF IREF XREF VSS rppd w=0.5u l=23u $ 12k drops 0.12 V so the reference drain sits near F like the sinks
XMREF XREF VBN VSS VSS sg13_lv_nmos w=15u l=1u ng=3 $ one VBN unit at the bench 10 uA, 5u fingers as in the sinks
XRGATE IREF VBN VSS rppd w=1u l=0.5u $ short link between pin and bias net, 0.13k
XMNEUT PD VBN PD VSS sg13_lv_nmos w=120u l=1u ng=24 $ channel charge on PD falling cancels the sink drain kick on VBN at wake

* VBP diode
XMBPS SBP VBN VSS VSS sg13_lv_nmos w=45u l=1u ng=9 $ three VBN units, 30 uA for a fast VBP slew
XMBPE SBP PDB FBP VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ minimum length, stops cascode leakage when parked
XMBPC VBP VCASN FBP VSS sg13_lv_nmos w=36u l=0.5u ng=12 $ three VCASN units
XMBPD BPD VBP VDD VDD sg13_lv_pmos w=12u l=0.5u ng=3 $ three VBP units
XRBPD BPD VBP VSS rppd w=0.5u l=9.6u $ 5k lowers the diode drain by 0.15 V to the tail drain range

* VCASN diode
XMCNF CNF VBP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ two VBP units, 20 uA
XMCNE CNF PD VCASN VDD sg13_lv_pmos w=4u l=0.3u ng=2 $ series switch, 0.3u leaks less than minimum length
XMCND VCASN VCASN CNS VSS sg13_lv_nmos w=24u l=0.5u ng=8 $ two VCASN units, replica of the stage-1 cascode
XRCN CNS VSS VSS rppd w=0.5u l=17.1u $ 8.9k at 20 uA puts the sink drains near 0.18 V

* VCASP diode
XMCPS SCP VBN VSS VSS sg13_lv_nmos w=45u l=1u ng=9 $ three VBN units, 30 uA into the large VCASP load
XMCPE SCP PDB VCASP VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ minimum length, off when parked
XMCPD VCASP VCASP CPS VDD sg13_lv_pmos w=12u l=0.5u ng=3 $ three VCASP units
XRCP VDD CPS VSS rppd w=0.5u l=16.5u $ 8.6k at 30 uA leaves the mirror devices 0.26 V, saturated at ss_hot with bcs resistors

* VBP2 diode
XMB2S SB2 VBN VSS VSS sg13_lv_nmos w=30u l=1u ng=6 $ two VBN units, 20 uA
XMB2E SB2 PDB FB2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ minimum length, stops cascode leakage when parked
XMB2C VBP2 VCASN FB2 VSS sg13_lv_nmos w=24u l=0.5u ng=8 $ two VCASN units
XMB2D VBP2 VBP2 VDD VDD sg13_lv_pmos w=5u l=0.3u ng=2 $ two stage-2 load units

* park switches
XMPKBP VBP PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum size that parks within a few ns
XMPKCP VCASP PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum size that parks within a few ns
XMPKB2 VBP2 PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum size that parks within a few ns
XMPKCF CNF PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ only holds the node between the feed and its switch
XMPKCN VCASN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum size that parks within a few ns

* PD inverter
XMINVP PDB PD VDD VDD sg13_lv_pmos w=4u l=0.3u ng=2 $ 0.3u for low parked leakage, 1 ns edge into 0.15 pF
XMINVN PDB PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ 0.5 ns edge into 0.15 pF

.ends kd_bias
