Kudzu-drive power-down current testbench
.include cells/kd_opamp.spice
.include cells/kd_top.spice

* supplies and reference
vdd VDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vref VREF 0 {vdd}
iref VREF IREF 10u

* bench buffers on a supply of their own, so that DVDD feeds the sequencer alone
vdbench DBENCH 0 {dvdd}

* clock running, power-down requested
vclk CLKI 0 pulse(0 {dvdd} 5n 0.1n 0.1n 4.9n 10n)
xbclk CLK CLKI DBENCH 0 sg13g2_buf_2
vrst RSTI 0 pwl(0 0 20n 0 20.1n {dvdd})
xbrst RST_N RSTI DBENCH 0 sg13g2_buf_2
vpdr PDRI 0 {dvdd}
xbpdr PD_REQ PDRI DBENCH 0 sg13g2_buf_2
vtrkr TRKRI 0 0
xbtrkr TRK_REQ TRKRI DBENCH 0 sg13g2_buf_2

* column source at both ends of the range
vsrc SRC 0 pwl(0 0.10 300n 0.10 301n 0.40)
rsrc SRC VIN 10k

* parked driver with its sequencer and the sampler
xtop VDD 0 DVDD VIN OUT IREF CLK RST_N PD_REQ TRK_REQ TRK TRK_N RDY kd_top
xs VDD 0 OUT CS TRK TRK_N kd_sampler

* KLU factors this matrix far faster than the default solver, most of all at ss_cold,
* and gives the same figures
.options klu

.control
set num_threads=1
save i(vdd) i(vdvdd)
tran 1n 600n

* average over ten whole clock periods at each level, 200 ns after the start and after the step
meas tran vdd_low avg i(vdd) from=200n to=300n
meas tran vdd_high avg i(vdd) from=500n to=600n
meas tran dvdd_low avg i(vdvdd) from=200n to=300n
meas tran dvdd_high avg i(vdvdd) from=500n to=600n
let worst = -1e6 * vdd_low
if -1e6 * vdd_high > worst
  let worst = -1e6 * vdd_high
end
let logic = -1e6 * dvdd_low
if -1e6 * dvdd_high > logic
  let logic = -1e6 * dvdd_high
end
echo "i_pd_ua = $&worst"
echo "dvdd_pd_ua = $&logic"
.endc
.end
