Kudzu-drive core transconductance testbench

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

* O1 held near stage 2's input level, so its current is the core's short-circuit output
vo1 O1 0 dc 0.35

* core with its boosters, which alone drive CG1 and CG2
xcore VDD 0 INP INN VBP VCASP VBN O1 F1 F2 CG1 CG2 PD kd_core
xboost VDD 0 F1 F2 CG1 CG2 VBP VBN PD kd_boost

.control
set num_threads=1
op
print v(F1) v(F2) v(CG1) v(CG2) v(VBN) v(VBP) v(VCASP) v(xcore.t) v(xcore.g) v(xcore.m1) i(vo1) i(vdd)
ac lin 1 1k 1k
let gm = 1e3 * mag(i(vo1))
let gm1 = gm
echo "gm1_ms = $&gm1"
.endc
.end
