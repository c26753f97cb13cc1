Kudzu-drive hv active supply current testbench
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

* column source at three levels
vsrc SRC 0 pwl(0 0.30 300n 0.30 301n 1.00 600n 1.00 601n 1.70)
rsrc SRC VIN 10k

* driver in unity gain into the sampler
xdut VDDH 0 VIN OUT OUT IREF PD kdh_opamp
xs VDDH 0 OUT CS TRK TRKB kdh_sampler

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
