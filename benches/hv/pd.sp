Kudzu-drive hv power-down current testbench
.include cells/hv/kdh_opamp.spice
.include cells/hv/kdh_top.spice

* supplies and reference
vdd VDDH 0 {vdd}
vdvdd DVDD 0 {dvdd}
vref VREF 0 {vdd}
iref VREF IREF 10u

* bench buffers on a supply of their own, so that DVDD feeds the sequencer and the shifters' inputs alone
vdbench DBENCH 0 {dvdd}

* clock running, reset released with power-down requested
vclk CLKI 0 pulse(0 {dvdd} 5n 0.1n 0.1n 4.9n 10n)
xbclk CLK CLKI DBENCH 0 sg13g2_buf_2
vrst RSTI 0 pwl(0 0 20n 0 20.1n {dvdd})
xbrst RST_N RSTI DBENCH 0 sg13g2_buf_2

* release at 402 ns, a short track, then a park requested inside its hold, due at 615 ns
vpdr PDRI 0 pwl(0 {dvdd} 402n {dvdd} 402.1n 0 452n 0 452.1n {dvdd})
xbpdr PD_REQ PDRI DBENCH 0 sg13g2_buf_2
vtrkr TRKRI 0 pwl(0 0 428n 0 428.1n {dvdd} 448n {dvdd} 448.1n 0)
xbtrkr TRK_REQ TRKRI DBENCH 0 sg13g2_buf_2

* column source at both ends of the range
vsrc SRC 0 pwl(0 0.30 200n 0.30 201n 1.70)
rsrc SRC VIN 10k

* driver with its sequencer and level shifters into the sampler
xtop VDDH 0 DVDD VIN OUT IREF CLK RST_N PD_REQ TRK_REQ TRK TRK_N RDY kdh_top
xs VDDH 0 OUT CS TRK TRK_N kdh_sampler

* KLU factors this matrix far faster than the default solver
.options klu
* A relative tolerance of 1e-3 here halves the time points of this deck. With the sequencer's kit
* cells stepping every clock edge, the top bench at tt (run in ngspice on the tree of commit c921aa8)
* read a held error of 0.00466 % with it against 0.00472 % with the configuration's 1e-4, in 93 s
* against 196 s.
.options reltol=1e-3

.control
set num_threads=1
save i(vdd) i(vdvdd) v(xtop.pd) v(vddh)
tran 1n 750n

* average over ten whole clock periods at each level, 80 ns after the reset and 99 ns after the step
meas tran vdd_low avg i(vdd) from=100n to=200n
meas tran vdd_high avg i(vdd) from=300n to=400n
meas tran dvdd_low avg i(vdvdd) from=100n to=200n
meas tran dvdd_high avg i(vdvdd) from=300n to=400n

* the same after a release, a track and its hold, and the park that followed
meas tran vdd_parked avg i(vdd) from=650n to=750n
meas tran dvdd_awake avg i(vdvdd) from=500n to=600n
meas tran dvdd_parked avg i(vdvdd) from=650n to=750n
meas tran pd_awake find v(xtop.pd) at=500n
meas tran pd_parked find v(xtop.pd) at=650n

let analog = -1e6 * vdd_low
if -1e6 * vdd_high > analog
  let analog = -1e6 * vdd_high
end
if -1e6 * vdd_parked > analog
  let analog = -1e6 * vdd_parked
end

let logic = -1e6 * dvdd_low
if -1e6 * dvdd_high > logic
  let logic = -1e6 * dvdd_high
end
if -1e6 * dvdd_parked > logic
  let logic = -1e6 * dvdd_parked
end
let awake = -1e6 * dvdd_awake
echo "pd: DVDD awake $&awake uA, parked after reset and after a park $&logic uA"

* Print the parked figures only where the driver was released and parked again, because
* a driver that never woke would read as parked and prove nothing of the park.
let half = 0.5 * v(vddh)[0]
if pd_awake > half
  echo "pd: FAIL PD is high at 500 ns, so the driver was never released"
else
  if pd_parked < half
    echo "pd: FAIL PD is low at 650 ns, so the driver did not park"
  else
    echo "i_pd_ua = $&analog"
    echo "dvdd_awake_ua = $&awake"
    echo "dvdd_pd_ua = $&logic"
  end
end
.endc
.end
