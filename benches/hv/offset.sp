Kudzu-drive hv input offset testbench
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

* column source at mid-range
vsrc SRC 0 dc 1.00
rsrc SRC VIN 10k

* driver in unity gain into the sampler
xdut VDDH 0 VIN OUT OUT IREF PD kdh_opamp
xs VDDH 0 OUT CS TRK TRKB kdh_sampler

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
