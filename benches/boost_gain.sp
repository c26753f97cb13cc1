Kudzu-drive booster gain testbench

* supplies
vdd VDD 0 {vdd}
vdbench DBENCH 0 {dvdd}

* power-down held low through a kit buffer
vpd PDI 0 0
xbpd PD PDI DBENCH 0 sg13g2_buf_2

* bias from bench currents into diode-connected kit devices
ibn VDD VBN 10u
xdbn VBN VBN 0 0 sg13_lv_nmos w=15u l=1u ng=3
ibp VBP 0 10u
xdbp VBP VBP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
icp VCASP 0 10u
xdcp VCASP VCASP VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1

* inputs at mid-range through the column source resistance, driven differentially
vcm CM 0 dc 0.25
vip SP CM dc 0 ac 0.5
vim SN CM dc 0 ac 0.5 180
rip SP INP 10k
rim SN INN 10k

* O1 held near stage 2's input level
vo1 O1 0 dc 0.35

* core with its boosters
* The folding nodes move only through the core's own devices, so each booster sees
* its input as the regulated cascode presents it and drives nothing but its cascode gate.
xcore VDD 0 INP INN VBP VCASP VBN O1 F1 F2 CG1 CG2 PD kd_core
xboost VDD 0 F1 F2 CG1 CG2 VBP VBN PD kd_boost

.control
set num_threads=1
op
print v(F1) v(F2) v(CG1) v(CG2) v(xboost.ref) v(xboost.bt1) v(xboost.bt2) i(vdd)

* gain of each booster from its folding node to its cascode gate
ac lin 1 1k 1k
let gain1 = db(v(CG1) / v(F1))
let gain2 = db(v(CG2) / v(F2))
let worst = gain1
if gain2 < gain1
  let worst = gain2
end
let sign1 = real(v(CG1) / v(F1))
let sign2 = real(v(CG2) / v(F2))
echo "gain_cg1_db = $&gain1"
echo "gain_cg2_db = $&gain2"
echo "sign_cg1 = $&sign1"
echo "sign_cg2 = $&sign2"
echo "gain_db = $&worst"
.endc
.end
