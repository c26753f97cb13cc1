Kudzu-drive hv start-up testbench
.include cells/hv/kdh_opamp.spice
.include cells/hv/kdh_ls.spice

* supplies ramp from zero in 10 us, the reference from its own supply
vdd VDDH 0 pwl(0 0 10u {vdd})
vdbench DBENCH 0 pwl(0 0 10u {dvdd})
vhbench HBENCH 0 pwl(0 0 10u {vdd})
vref VREF 0 {vdd}
iref VREF IREF 10u

* power-down and the sampler gates through kit buffers and level shifters on the ramping supplies
* PD low through the ramp, raised at 12.5 us and released at 14 us for a wake from park.
vpdi PDI 0 pwl(0 0 12.5u 0 12.501u {dvdd} 14u {dvdd} 14.001u 0)
xbpd PDL PDI DBENCH 0 sg13g2_buf_2
xlspd DBENCH VDDH 0 PDL PD PDB kdh_ls
xbtrk TRKL DBENCH DBENCH 0 sg13g2_buf_2
xlstrk DBENCH VDDH 0 TRKL TRK TRKB kdh_ls

* column source at mid-range
vsrc SRC 0 dc 1.0
rsrc SRC VIN 10k

* driver in unity gain into the sampler, with an ammeter on its supply
vdut VDDH VDDDUT dc 0
xdut VDDDUT 0 VIN OUT OUT IREF PD kdh_opamp
xs VDDH 0 OUT CS TRK TRKB kdh_sampler

* replica bias and start-up with ammeters on the bias and on the start-up
vsense VDDH VDDSU dc 0
vbias VDDH VDDBI dc 0
iref2 VREF IREF2 10u
xbias2 VDDBI 0 IREF2 VBN2 VCASN2 VBP2 VCASP2 PD PDB2 kdh_bias
xsu2 VDDSU 0 VBP2 VCASN2 PD kdh_startup

* unit devices on the replica's nets, drains at 1.0 V through ammeters
vun UN 0 1.0
xun1 US VBN2 0 0 sg13_hv_nmos w=10u l=1u ng=2
xun2 UN VCASN2 US 0 sg13_hv_nmos w=10u l=0.5u ng=2
vup UP 0 1.0
xup1 UPS VBP2 VDDH VDDH sg13_hv_pmos w=10u l=1u ng=2
xup2 UP VCASP2 UPS VDDH sg13_hv_pmos w=10u l=0.5u ng=2
vul UL 0 1.0
xul UL VBP2 VDDH VDDH sg13_hv_pmos w=10u l=1u ng=2

.control
set num_threads=1
save v(out) v(pd) v(vddh) i(vsense) i(vbias) i(vdut) i(vun) i(vup) i(vul) v(us) v(ups)
+ v(xdut.vbn) v(xdut.vcasn) v(xdut.vbp) v(xdut.vcasp) v(vbn2) v(vcasn2) v(vbp2) v(vcasp2)
tran 1n 14.3u

* follow the input 2 us after the ramp
meas tran vout avg v(out) from=11.9u to=12u
meas tran isu avg i(vsense) from=11.9u to=12u
meas tran ibias avg i(vbias) from=11.9u to=12u
let err = 1e3 * abs(vout - 1.0)
let current = 1e6 * abs(isu)
let bias_current = 1e6 * abs(ibias + isu)
echo "err_mv = $&err"
echo "i_startup_ua = $&current"
echo "i_bias_ua = $&bias_current"

* bias nets and unit currents after the ramp
meas tran vbn_v avg v(vbn2) from=11.9u to=12u
meas tran vcasn_v avg v(vcasn2) from=11.9u to=12u
meas tran vbp_v avg v(vbp2) from=11.9u to=12u
meas tran vcasp_v avg v(vcasp2) from=11.9u to=12u
meas tran vbn_drain_v avg v(us) from=11.9u to=12u
meas tran vbp_drain_v avg v(ups) from=11.9u to=12u
meas tran iun avg i(vun) from=11.9u to=12u
meas tran iup avg i(vup) from=11.9u to=12u
meas tran iul avg i(vul) from=11.9u to=12u
let unit_vbn = -1e6 * iun
let unit_vbp = 1e6 * iup
let unit_vbp_plain = 1e6 * iul
let vbp_sd = v(vddh)[length(v(vddh)) - 1] - vbp_drain_v
echo "unit_vbn_ua = $&unit_vbn"
echo "unit_vbp_ua = $&unit_vbp"
echo "unit_vbp_plain_ua = $&unit_vbp_plain"
echo "vbp_unit_sd_v = $&vbp_sd"

* parked supply current of the driver and of the bias with its start-up
meas tran ipdut avg i(vdut) from=13.5u to=14u
meas tran ipbias avg i(vbias) from=13.5u to=14u
meas tran ipsu avg i(vsense) from=13.5u to=14u
let park_driver = 1e6 * abs(ipdut)
let park_bias = 1e9 * abs(ipbias + ipsu)
echo "i_park_driver_ua = $&park_driver"
echo "i_park_bias_na = $&park_bias"

* wake of each bias net of the driver to 1 % of its final value
meas tran tpd when v(pd)=1.5 fall=1 from=13.9u
meas tran fbn find v(xdut.vbn) at=14.295u
meas tran fcn find v(xdut.vcasn) at=14.295u
meas tran fbp find v(xdut.vbp) at=14.295u
meas tran fcp find v(xdut.vcasp) at=14.295u
let dbn = abs(v(xdut.vbn) - fbn) - 0.01 * fbn
let dcn = abs(v(xdut.vcasn) - fcn) - 0.01 * fcn
let dbp = abs(v(xdut.vbp) - fbp) - 0.01 * fbp
let dcp = abs(v(xdut.vcasp) - fcp) - 0.01 * fcp
meas tran tbn when dbn=0 fall=last from=13.9u
meas tran tcn when dcn=0 fall=last from=13.9u
meas tran tbp when dbp=0 fall=last from=13.9u
meas tran tcp when dcp=0 fall=last from=13.9u
let wake_vbn = 1e9 * (tbn - tpd)
let wake_vcasn = 1e9 * (tcn - tpd)
let wake_vbp = 1e9 * (tbp - tpd)
let wake_vcasp = 1e9 * (tcp - tpd)
meas tran vout_wake avg v(out) from=14.25u to=14.295u
let err_wake = 1e3 * abs(vout_wake - 1.0)
echo "t_wake_vbn_ns = $&wake_vbn"
echo "t_wake_vcasn_ns = $&wake_vcasn"
echo "t_wake_vbp_ns = $&wake_vbp"
echo "t_wake_vcasp_ns = $&wake_vcasp"
echo "err_wake_mv = $&err_wake"
.endc
.end
