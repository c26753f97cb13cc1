Kudzu-drive hv loop-gain testbench
.include cells/hv/kdh_opamp.spice
.include cells/hv/kdh_ls.spice

* supplies and reference
vdd VDDH 0 {vdd}
vdbench DBENCH 0 {dvdd}
vref VREF 0 {vdd}
iref VREF IREF 10u

* power-down low and the sampler gates on, each through a kit buffer and a level shifter
vpd PDI 0 0
xbpd PDL PDI DBENCH 0 sg13g2_buf_2
xlspd DBENCH VDDH 0 PDL PD PDB kdh_ls
vtrk TRKI 0 {dvdd}
xbtrk TRKL TRKI DBENCH 0 sg13g2_buf_2
xlstrk DBENCH VDDH 0 TRKL TRK TRKB kdh_ls

* column source
vsrc SRC 0 dc 1.0
rsrc SRC VIN 10k

* loop broken between OUT (x) and INN (y) by a series voltage and a shunt current
xdut VDDH 0 VIN Y X IREF PD kdh_opamp
vinj Y X dc 0 ac 1
iinj 0 X dc 0 ac 0
xs VDDH 0 X CS TRK TRKB kdh_sampler

* replicas of the core's devices, biased from their node voltages after each op
* Keep each replica at its core device's W, L and fingers. In a mismatch run a replica
* draws its own sample, so its margin is not that sample's core device.
vrf1 RF1 0 dc 0
vrf2 RF2 0 dc 0
vrvbn RVBN 0 dc 0
vrvcasn RVCASN 0 dc 0
vro1 RO1 0 dc 0
vrg RG 0 dc 0
vrxp RXP 0 dc 0
vrxn RXN 0 dc 0
vrt RT 0 dc 0
vrvbp RVBP 0 dc 0
vrinp RINP 0 dc 0
vrinn RINN 0 dc 0
xrsk1 RF1 RVBN 0 0 sg13_hv_nmos w=250u l=1u ng=50 $ XSK1
xrsk2 RF2 RVBN 0 0 sg13_hv_nmos w=250u l=1u ng=50 $ XSK2
xrcn1 RO1 RVCASN RF1 0 sg13_hv_nmos w=150u l=0.5u ng=30 $ XCN1
xrcn2 RG RVCASN RF2 0 sg13_hv_nmos w=150u l=0.5u ng=30 $ XCN2
xrup RF1 RINP RXP RXP sg13_hv_pmos w=72u l=0.45u ng=12 $ XUP
xrun RF2 RINN RXN RXN sg13_hv_pmos w=72u l=0.45u ng=12 $ XUN
xrtail RT RVBP VDDH VDDH sg13_hv_pmos w=200u l=1u ng=40 $ XTAIL

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* saturation margins (vds - vdss) at five output levels
* Read the core's devices through bench replicas biased from their node voltages, because
* an extracted block renumbers its devices and a direct probe would void the run.
foreach level 300 650 1000 1350 1700
  let source = $level / 1000
  alter vsrc dc = $&source
  op
  let node = v(xdut.xs1.f1)
  alter vrf1 dc = $&node
  let node = v(xdut.xs1.f2)
  alter vrf2 dc = $&node
  let node = v(xdut.vbn)
  alter vrvbn dc = $&node
  let node = v(xdut.vcasn)
  alter vrvcasn dc = $&node
  let node = v(xdut.o1)
  alter vro1 dc = $&node
  let node = v(xdut.xs1.g)
  alter vrg dc = $&node
  let node = v(xdut.xs1.xp)
  alter vrxp dc = $&node
  let node = v(xdut.xs1.xn)
  alter vrxn dc = $&node
  let node = v(xdut.xs1.t)
  alter vrt dc = $&node
  let node = v(xdut.vbp)
  alter vrvbp dc = $&node
  let node = v(vin)
  alter vrinp dc = $&node
  let node = v(y)
  alter vrinn dc = $&node
  op

  let sink1 = 1e3 * @n.xrsk1.nsg13_hv_nmos[vsat]
  let sink2 = 1e3 * @n.xrsk2.nsg13_hv_nmos[vsat]
  let cascode1 = 1e3 * @n.xrcn1.nsg13_hv_nmos[vsat]
  let cascode2 = 1e3 * @n.xrcn2.nsg13_hv_nmos[vsat]
  let upper1 = 1e3 * @n.xrup.nsg13_hv_pmos[vsat]
  let upper2 = 1e3 * @n.xrun.nsg13_hv_pmos[vsat]
  let tail = 1e3 * @n.xrtail.nsg13_hv_pmos[vsat]
  echo "sat_sk1_p{$level}_mv = $&sink1"
  echo "sat_sk2_p{$level}_mv = $&sink2"
  echo "sat_cn1_p{$level}_mv = $&cascode1"
  echo "sat_cn2_p{$level}_mv = $&cascode2"
  echo "sat_up_p{$level}_mv = $&upper1"
  echo "sat_un_p{$level}_mv = $&upper2"
  echo "sat_tail_p{$level}_mv = $&tail"

  * keep the headroom windows as the project rows read them
  let bottom = vector(6)
  let bottom[0] = sink1
  let bottom[1] = sink2
  let bottom[2] = cascode1
  let bottom[3] = cascode2
  let bottom[4] = upper1
  let bottom[5] = upper2
  let low = vecmin(bottom)
  let top = vector(3)
  let top[0] = tail
  let top[1] = upper1
  let top[2] = upper2
  let high = vecmin(top)
  if $level = 300
    echo "margin_bottom_mv = $&low"
  end
  if $level = 1700
    echo "margin_top_mv = $&high"
  end
end

* output at 0.30 V
alter vsrc dc = 0.30
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 10 10g
wrdata loop_p300_v.txt v(x) v(y)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 10g
wrdata loop_p300_i.txt i(vinj)

* output at 0.65 V
alter vsrc dc = 0.65
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 10 10g
wrdata loop_p650_v.txt v(x) v(y)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 10g
wrdata loop_p650_i.txt i(vinj)

* output at 1.00 V
alter vsrc dc = 1.00
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 10 10g
wrdata loop_p1000_v.txt v(x) v(y)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 10g
wrdata loop_p1000_i.txt i(vinj)

* output at 1.35 V
alter vsrc dc = 1.35
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 10 10g
wrdata loop_p1350_v.txt v(x) v(y)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 10g
wrdata loop_p1350_i.txt i(vinj)

* output at 1.70 V
alter vsrc dc = 1.70
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 10 10g
wrdata loop_p1700_v.txt v(x) v(y)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 10g
wrdata loop_p1700_i.txt i(vinj)
.endc
.end
