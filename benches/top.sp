Kudzu-drive whole-circuit testbench
.include cells/kd_opamp.spice
.include cells/kd_top.spice

* supplies ramp up in reset, because the operating point of the whole circuit
* with its logic does not converge at ss_cold
vdd VDD 0 pwl(0 0 10n {vdd})
vdvdd DVDD 0 pwl(0 0 10n {dvdd})
vdbench DBENCH 0 pwl(0 0 10n {dvdd})
vref VREF 0 {vdd}
iref VREF IREF 10u

* clock, reset and requests through kit buffers
vclk CLKI 0 pulse(0 {dvdd} 5n 0.1n 0.1n 4.9n 10n)
xbclk CLK CLKI DBENCH 0 sg13g2_buf_2
vrst RSTI 0 pwl(0 0 20n 0 20.1n {dvdd})
xbrst RST_N RSTI DBENCH 0 sg13g2_buf_2

* release at 32 ns, park requested during the last hold
vpdr PDRI 0 pwl(0 {dvdd} 32n {dvdd} 32.1n 0 666n 0 666.1n {dvdd})
xbpdr PD_REQ PDRI DBENCH 0 sg13g2_buf_2

* rows: step up (50 ns of track), high reference (200 ns of track)
vtrkr TRKRI 0 pwl(0 0 246n 0 246.1n {dvdd} 296n {dvdd} 296.1n 0
+ 456n 0 456.1n {dvdd} 656n {dvdd} 656.1n 0)
xbtrkr TRK_REQ TRKRI DBENCH 0 sg13g2_buf_2

* column source, step at the start of the short track
vsrc SRC 0 pwl(0 0.10 247n 0.10 248n 0.40)
rsrc SRC VIN 10k

* driver with its sequencer into the sampler, which holds the low level of a previous row
xtop VDD 0 DVDD VIN OUT IREF CLK RST_N PD_REQ TRK_REQ TRK TRK_N RDY kd_top
xs VDD 0 OUT CS TRK TRK_N kd_sampler
.ic v(cs)=0.10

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
save v(cs) v(xtop.pd) v(rdy) v(dvdd)
tran 0.5n 840n

* read every held sample at the end of its 155 ns hold
meas tran held_up find v(cs) at=451n
meas tran ref_high find v(cs) at=811n

* check the sequence: RDY up before the first row, PD low while holding, parked at the end
let half = 0.5 * vecmax(v(dvdd))
meas tran rdy_rise when v(rdy)=$&half rise=1
meas tran pd_step find v(xtop.pd) at=451n
meas tran pd_hold find v(xtop.pd) at=811n
meas tran pd_end find v(xtop.pd) at=835n
let sequence_ok = 1
if rdy_rise > 246e-9
  let sequence_ok = 0
end
if pd_step > half
  let sequence_ok = 0
end
if pd_hold > half
  let sequence_ok = 0
end
if pd_end < half
  let sequence_ok = 0
end

let worst = 100 * abs(held_up - ref_high) / ref_high
if sequence_ok = 0
  echo "top: sequence failed"
  let worst = 100
end
echo "err_pct = $&worst"
.endc
.end
