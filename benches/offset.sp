Kudzu-drive input offset testbench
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

* column source at mid-range
vsrc SRC 0 dc 0.25
rsrc SRC VIN 10k

* driver in unity gain into the sampler
xdut VDD 0 VIN OUT OUT IREF PD kd_opamp
xs VDD 0 OUT CS TRK TRKB kd_sampler

.control
set num_threads=1
save v(out) v(vin)
tran 0.5n 400n
meas tran vout avg v(out) from=300n to=400n
meas tran vinput avg v(vin) from=300n to=400n
let vos = 1e3 * (vout - vinput)
echo "vos_mv = $&vos"
.endc
.end
