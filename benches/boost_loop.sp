Kudzu-drive booster loop-gain testbench

* supplies and reference
vdd VDD 0 {vdd}
vss VSS 0 0
vdbench DBENCH 0 {dvdd}
vref VREF 0 {vdd}
iref VREF IREF 10u

* control through kit buffers
vpd PDI 0 0
xbpd PD PDI DBENCH 0 sg13g2_buf_2
vtrk TRKI 0 {dvdd}
xbtrk TRK TRKI DBENCH 0 sg13g2_buf_2
vtrkb TRKBI 0 0
xbtrkb TRKB TRKBI DBENCH 0 sg13g2_buf_2

* column source
vsrc SRC 0 dc 0.25
rsrc SRC VIN 10k

* amplifier leaves
* These instance lines and wire loads must follow cells/kd_opamp.spice. Only the nets
* split by the loop breaks differ: CG1, CG2 and OUT are the x sides, CG1G, CG2G and INN
* the y sides.
XS1 VDD VSS VIN INN VBP VCASP VBN O1 F1 F2 CG1G CG2G PD kd_core
XBST VDD VSS F1 F2 CG1 CG2 VBP VBN PD kd_boost
XS2 VDD VSS O1 OUT VBP2 PD kd_stage2
XB VDD VSS IREF VBN VCASN VBP VCASP VBP2 PD PDB kd_bias
XSU VDD VSS VBP VCASN PD kd_startup

* inter-block wire loads
XCWF1 F1 VSS cparasitic c=5f
XCWF2 F2 VSS cparasitic c=5f
XCWCG1 CG1 VSS cparasitic c=5f
XCWCG2 CG2 VSS cparasitic c=5f
XCWO1 O1 VSS cparasitic c=10f
XCWOUT OUT VSS cparasitic c=20f
XCWINN INN VSS cparasitic c=10f
XCWVBN VBN VSS cparasitic c=15f
XCWVCASN VCASN VSS cparasitic c=15f
XCWVBP VBP VDD cparasitic c=15f
XCWVCASP VCASP VDD cparasitic c=15f
XCWVBP2 VBP2 VDD cparasitic c=15f
XCWPD PD VSS cparasitic c=20f
XCWPDB PDB VSS cparasitic c=20f

* loop breaks, each a series voltage and a shunt current into its x side
* With both AC magnitudes at zero a break is a closed 0 V link, so only the loop whose
* source is driven is open.
vinj1 CG1G CG1 dc 0 ac 0
iinj1 0 CG1 dc 0 ac 0
vinj2 CG2G CG2 dc 0 ac 0
iinj2 0 CG2 dc 0 ac 0
vinjm INN OUT dc 0 ac 0
iinjm 0 OUT dc 0 ac 0

* sampler load in track
xs VDD 0 OUT CS TRK TRKB kd_sampler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run each loop at the bottom, middle and top of the output range
foreach level 100 250 400
  let source = $level / 1000
  alter vsrc dc = $&source

  * break the booster loop on the O1 side
  alter vinj1 acmag = 1
  ac dec 20 10 10g
  let fwd = v(cg1)
  let ret = v(cg1g)
  wrdata boost_cg1_p{$level}_v.txt fwd ret
  alter vinj1 acmag = 0
  alter iinj1 acmag = 1
  ac dec 20 10 10g
  let probe = i(vinj1)
  wrdata boost_cg1_p{$level}_i.txt probe
  alter iinj1 acmag = 0

  * break the booster loop on the mirror side
  alter vinj2 acmag = 1
  ac dec 20 10 10g
  let fwd = v(cg2)
  let ret = v(cg2g)
  wrdata boost_cg2_p{$level}_v.txt fwd ret
  alter vinj2 acmag = 0
  alter iinj2 acmag = 1
  ac dec 20 10 10g
  let probe = i(vinj2)
  wrdata boost_cg2_p{$level}_i.txt probe
  alter iinj2 acmag = 0

  * break the main loop for the crossover ratio
  alter vinjm acmag = 1
  ac dec 20 10 10g
  let fwd = v(out)
  let ret = v(inn)
  wrdata main_p{$level}_v.txt fwd ret
  alter vinjm acmag = 0
  alter iinjm acmag = 1
  ac dec 20 10 10g
  let probe = i(vinjm)
  wrdata main_p{$level}_i.txt probe
  alter iinjm acmag = 0
end
.endc
.end
