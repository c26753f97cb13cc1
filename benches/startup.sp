Kudzu-drive start-up testbench
.include cells/kd_opamp.spice

* supplies ramp from zero in 10 us, the reference from its own supply
vdd VDD 0 pwl(0 0 10u {vdd})
vdbench DBENCH 0 pwl(0 0 10u {dvdd})
vref VREF 0 {vdd}
iref VREF IREF 10u

* control through kit buffers on the ramping logic supply
vpd PDI 0 0
xbpd PD PDI DBENCH 0 sg13g2_buf_2
xbtrk TRK DBENCH DBENCH 0 sg13g2_buf_2
vtrkb TRKBI 0 0
xbtrkb TRKB TRKBI DBENCH 0 sg13g2_buf_2

* column source at mid-range
vsrc SRC 0 dc 0.25
rsrc SRC VIN 10k

* driver in unity gain into the sampler
xdut VDD 0 VIN OUT OUT IREF PD kd_opamp
xs VDD 0 OUT CS TRK TRKB kd_sampler

* replica bias and start-up with an ammeter on the start-up's supply
vsense VDD VDDSU dc 0
iref2 VREF IREF2 10u
xbias2 VDD 0 IREF2 VBN2 VCASN2 VBP2 VCASP2 VBPO2 PD PDB2 kd_bias
xsu2 VDDSU 0 VBP2 VCASN2 PD kd_startup

.control
set num_threads=1
save v(out) v(src) i(vsense)
tran 10n 12u
meas tran vout avg v(out) from=11.9u to=12u
meas tran isu avg i(vsense) from=11.9u to=12u
let err = 1e3 * abs(vout - 0.25)
let current = 1e6 * abs(isu)
echo "err_mv = $&err"
echo "i_startup_ua = $&current"
.endc
.end
