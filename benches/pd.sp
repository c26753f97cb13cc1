Kudzu-drive power-down current testbench
.include cells/kd_opamp.spice

* supplies and reference
vdd VDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vref VREF 0 {vdd}
iref VREF IREF 10u

* bench buffers on a supply of their own, so that DVDD feeds the sequencer alone
vdbench DBENCH 0 {dvdd}

* clock running, reset released with power-down requested
vclk CLKI 0 pulse(0 {dvdd} 5n 0.1n 0.1n 4.9n 10n)
xbclk CLK CLKI DBENCH 0 sg13g2_buf_2
vrst RSTI 0 pwl(0 0 20n 0 20.1n {dvdd})
xbrst RST_N RSTI DBENCH 0 sg13g2_buf_2

* release at 602 ns, a short track, then a park requested inside its hold, due at 815 ns
vpdr PDRI 0 pwl(0 {dvdd} 602n {dvdd} 602.1n 0 652n 0 652.1n {dvdd})
xbpdr PD_REQ PDRI DBENCH 0 sg13g2_buf_2
vtrkr TRKRI 0 pwl(0 0 628n 0 628.1n {dvdd} 648n {dvdd} 648.1n 0)
xbtrkr TRK_REQ TRKRI DBENCH 0 sg13g2_buf_2

* column source at both ends of the range
vsrc SRC 0 pwl(0 0.10 300n 0.10 301n 0.40)
rsrc SRC VIN 10k

* driver with the routed sequencer, as kd_top holds them, into the sampler
xa VDD 0 VIN OUT OUT IREF PD kd_opamp
xseq CLK RST_N PD_REQ TRK_REQ PD TRK TRK_N RDY DVDD 0 kd_seq_routed
xcwpd PD 0 cparasitic c=20f
xcwtrk TRK 0 cparasitic c=15f
xcwtrkn TRK_N 0 cparasitic c=15f
xs VDD 0 OUT CS TRK TRK_N kd_sampler

* KLU factors this matrix far faster than the default solver, most of all at ss_cold,
* and gives the same figures
.options klu
* A relative tolerance of 1e-3 here about halves the time of this deck, which CI's 25 minutes need
* beside the 3.3 V variant. Run by signoff sim at each corner on the tree of commit 1606745, against
* its clean-clone CI run at the configuration's 1e-4, the five whole-circuit decks moved main by
* 0.0003 % at most, main_pd_request by 0.02 % (ff_hot), wake_up_rising by 4.7 ns (ff_hot) and
* pd_logic_current by 3.6 %, far inside every limit.
.options reltol=1e-3

.control
set num_threads=1
save i(vdd) i(vdvdd) v(pd) v(dvdd)
tran 1n 950n

* average over ten whole clock periods at each level, 200 ns after the start and after the step
meas tran vdd_low avg i(vdd) from=200n to=300n
meas tran vdd_high avg i(vdd) from=500n to=600n
meas tran dvdd_low avg i(vdvdd) from=200n to=300n
meas tran dvdd_high avg i(vdvdd) from=500n to=600n

* the same after a release, a track and its hold, and the park that followed
meas tran dvdd_awake avg i(vdvdd) from=700n to=800n
meas tran dvdd_parked avg i(vdvdd) from=850n to=950n
meas tran pd_awake find v(pd) at=700n
meas tran pd_parked find v(pd) at=850n

let worst = -1e6 * vdd_low
if -1e6 * vdd_high > worst
  let worst = -1e6 * vdd_high
end
echo "i_pd_ua = $&worst"

let logic = -1e6 * dvdd_low
if -1e6 * dvdd_high > logic
  let logic = -1e6 * dvdd_high
end
if -1e6 * dvdd_parked > logic
  let logic = -1e6 * dvdd_parked
end
let awake = -1e6 * dvdd_awake
echo "pd: DVDD awake $&awake uA, parked after reset and after a park $&logic uA"

* Print the parked figure only where the sequencer was seen on DVDD and parked, because a
* sequencer that draws nothing while awake would read as parked at no current at all.
let half = 0.5 * v(dvdd)[0]
if awake < 20
  echo "pd: FAIL DVDD draws $&awake uA while awake, so the sequencer is not on DVDD"
else
  if pd_awake > half
    echo "pd: FAIL PD is high at 700 ns, so the driver was never released"
  else
    if pd_parked < half
      echo "pd: FAIL PD is low at 850 ns, so the driver did not park"
    else
      echo "dvdd_awake_ua = $&awake"
      echo "dvdd_pd_ua = $&logic"
    end
  end
end
.endc
.end
