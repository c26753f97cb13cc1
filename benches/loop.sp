Kudzu-drive loop-gain testbench
.include cells/kd_opamp.spice

* every op of this circuit ends in dynamic gmin stepping, which starts from zero; skip the direct
* Newton solve that always fails before it (the same solution, a tenth fewer iterations)
.options noopiter

* supplies and reference
vdd VDD 0 {vdd}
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

* loop broken between OUT (x) and INN (y) by a series voltage and a shunt current
xdut VDD 0 VIN Y X IREF PD kd_opamp
vinj Y X dc 0 ac 1
iinj 0 X dc 0 ac 0
xs VDD 0 X CS TRK TRKB kd_sampler

* replicas of the core's and the boosters' devices, biased from their node voltages after each op
* Keep each replica at its core device's W, L and fingers. In a mismatch run a replica
* draws its own sample, so its margin is not that sample's core device.
vrf1 RF1 0 dc 0
vrf2 RF2 0 dc 0
vrvbn RVBN 0 dc 0
vro1 RO1 0 dc 0
vrcg1 RCG1 0 dc 0
vrcg2 RCG2 0 dc 0
vrg RG 0 dc 0
vrxp RXP 0 dc 0
vrxn RXN 0 dc 0
vrt RT 0 dc 0
vrvbp RVBP 0 dc 0
vrinp RINP 0 dc 0
vrinn RINN 0 dc 0
vrbt1 RBT1 0 dc 0
vrbt2 RBT2 0 dc 0
xrsk1 RF1 RVBN 0 0 sg13_lv_nmos w=150u l=1u ng=30 $ XSK1
xrsk2 RF2 RVBN 0 0 sg13_lv_nmos w=150u l=1u ng=30 $ XSK2
xrcn1 RO1 RCG1 RF1 0 sg13_lv_nmos w=45u l=0.5u ng=12 $ XCN1
xrcn2 RG RCG2 RF2 0 sg13_lv_nmos w=45u l=0.5u ng=12 $ XCN2
xrup RF1 RINP RXP RXP sg13_lv_pmos w=120u l=0.2u ng=24 $ XUP
xrun RF2 RINN RXN RXN sg13_lv_pmos w=120u l=0.2u ng=24 $ XUN
xrtail RT RVBP VDD VDD sg13_lv_pmos w=40u l=0.5u ng=10 $ XTAIL
xrbi1 RCG1 RF1 RBT1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ XBI1
xrbi2 RCG2 RF2 RBT2 VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ XBI2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* loop gain by Middlebrook's two injections and the saturation margins (vds - vdss) at five
* output levels. Read the devices of the core and the boosters through bench replicas biased from
* their node voltages, because an extracted block renumbers its devices and a direct probe would void
* the run. The replicas are read after the first ac, whose operating point has them biased, so a
* level takes two ops of the whole circuit and not three.
foreach level 100 175 250 325 400
  let source = $level / 1000
  alter vsrc dc = $&source
  op
  let node = v(xdut.f1)
  alter vrf1 dc = $&node
  let node = v(xdut.f2)
  alter vrf2 dc = $&node
  let node = v(xdut.vbn)
  alter vrvbn dc = $&node
  let node = v(xdut.o1)
  alter vro1 dc = $&node
  let node = v(xdut.cg1)
  alter vrcg1 dc = $&node
  let node = v(xdut.cg2)
  alter vrcg2 dc = $&node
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
  let node = v(xdut.xbst.bt1)
  alter vrbt1 dc = $&node
  let node = v(xdut.xbst.bt2)
  alter vrbt2 dc = $&node
  let node = v(vin)
  alter vrinp dc = $&node
  let node = v(y)
  alter vrinn dc = $&node

  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 10 10g
  wrdata loop_p{$level}_v.txt v(x) v(y)

  let sink1 = 1e3 * @n.xrsk1.nsg13_lv_nmos[vsat]
  let sink2 = 1e3 * @n.xrsk2.nsg13_lv_nmos[vsat]
  let cascode1 = 1e3 * @n.xrcn1.nsg13_lv_nmos[vsat]
  let cascode2 = 1e3 * @n.xrcn2.nsg13_lv_nmos[vsat]
  let upper1 = 1e3 * @n.xrup.nsg13_lv_pmos[vsat]
  let upper2 = 1e3 * @n.xrun.nsg13_lv_pmos[vsat]
  let tail = 1e3 * @n.xrtail.nsg13_lv_pmos[vsat]
  let booster1 = 1e3 * @n.xrbi1.nsg13_lv_pmos[vsat]
  let booster2 = 1e3 * @n.xrbi2.nsg13_lv_pmos[vsat]
  echo "sat_sk1_p{$level}_mv = $&sink1"
  echo "sat_sk2_p{$level}_mv = $&sink2"
  echo "sat_cn1_p{$level}_mv = $&cascode1"
  echo "sat_cn2_p{$level}_mv = $&cascode2"
  echo "sat_up_p{$level}_mv = $&upper1"
  echo "sat_un_p{$level}_mv = $&upper2"
  echo "sat_tail_p{$level}_mv = $&tail"
  echo "sat_bi1_p{$level}_mv = $&booster1"
  echo "sat_bi2_p{$level}_mv = $&booster2"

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
  if $level = 100
    echo "margin_bottom_mv = $&low"
  end
  if $level = 400
    echo "margin_top_mv = $&high"
  end

  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 10 10g
  wrdata loop_p{$level}_i.txt i(vinj)
end
.endc
.end
