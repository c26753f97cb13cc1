Kudzu-drive active supply current testbench
.include cells/kd_opamp.spice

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

* column source at three levels
vsrc SRC 0 pwl(0 0.10 300n 0.10 301n 0.25 600n 0.25 601n 0.40)
rsrc SRC VIN 10k

* driver in unity gain into the sampler
xdut VDD 0 VIN OUT OUT IREF PD kd_opamp
xs VDD 0 OUT CS TRK TRKB kd_sampler

.control
set num_threads=1
save i(vdd) v(out)
tran 0.2n 900n

* average each level after it settles
meas tran i_low avg i(vdd) from=200n to=300n
meas tran i_mid avg i(vdd) from=500n to=600n
meas tran i_high avg i(vdd) from=800n to=900n
let worst = -1e3 * i_low
if -1e3 * i_mid > worst
  let worst = -1e3 * i_mid
end
if -1e3 * i_high > worst
  let worst = -1e3 * i_high
end
echo "i_active_ma = $&worst"
.endc
.end
