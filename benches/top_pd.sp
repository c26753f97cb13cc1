Kudzu-drive whole-circuit testbench, power-down requested during a track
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

* release at 32 ns, park requested in the middle of the last track
vpdr PDRI 0 pwl(0 {dvdd} 32n {dvdd} 32.1n 0 691n 0 691.1n {dvdd})
xbpdr PD_REQ PDRI DBENCH 0 sg13g2_buf_2

* rows: low reference (200 ns of track), high level (50 ns), step down (50 ns)
vtrkr TRKRI 0 pwl(0 0 246n 0 246.1n {dvdd} 446n {dvdd} 446.1n 0
+ 606n 0 606.1n {dvdd} 656n {dvdd} 656.1n 0
+ 666n 0 666.1n {dvdd} 716n {dvdd} 716.1n 0)
xbtrkr TRK_REQ TRKRI DBENCH 0 sg13g2_buf_2

* column source, steps at the start of the last two tracks
vsrc SRC 0 pwl(0 0.10 607n 0.10 608n 0.40 667n 0.40 668n 0.10)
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
tran 0.5n 905n

* read both held samples at the end of their 155 ns hold
meas tran ref_low find v(cs) at=601n
meas tran held_down find v(cs) at=871n

* read the pedestal samples, the high row just before the next track closes the switch
let held_low = 1e9
meas tran held_low find v(cs) at=601n
let held_high = 1e9
meas tran held_high find v(cs) at=665n

* check the sequence: RDY up before the first row, PD low while holding, parked at the end
let half = 0.5 * vecmax(v(dvdd))
meas tran rdy_rise when v(rdy)=$&half rise=1
meas tran pd_ref find v(xtop.pd) at=601n
meas tran pd_hold find v(xtop.pd) at=871n
meas tran pd_end find v(xtop.pd) at=895n
let sequence_ok = 1
if rdy_rise > 246e-9
  let sequence_ok = 0
end
if pd_ref > half
  let sequence_ok = 0
end
if pd_hold > half
  let sequence_ok = 0
end
if pd_end < half
  let sequence_ok = 0
end

let worst = 100 * abs(held_down - ref_low) / ref_low
if sequence_ok = 0
  echo "top_pd: sequence failed"
  let worst = 100
end
echo "err_pct = $&worst"

* pedestal and gain of the held sample against the source levels of vsrc
* Each read starts from 1e9, because a failed meas keeps the old value and would
* otherwise print a stale figure.
let source_low = 0.10
let source_high = 0.40
if held_low > 1e8
  echo "top_pd: low sample not read"
else
  let pedestal_low = 1e3 * (held_low - source_low)
  echo "pedestal_low_mv = $&pedestal_low"
end
if held_high > 1e8
  echo "top_pd: high sample not read"
else
  let pedestal_high = 1e3 * (held_high - source_high)
  echo "pedestal_high_mv = $&pedestal_high"
end
if held_low < 1e8
  if held_high < 1e8
    let held_gain = (held_high - held_low) / (source_high - source_low)
    echo "held_gain = $&held_gain"
  end
end
.endc
.end
