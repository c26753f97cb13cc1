Kudzu-drive hv whole-circuit testbench, power-down requested during a track
.include cells/hv/kdh_opamp.spice
.include cells/hv/kdh_top.spice

* supplies ramp up in reset, so the whole circuit starts from its reset state
vdd VDDH 0 pwl(0 0 10n {vdd})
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
vsrc SRC 0 pwl(0 0.30 607n 0.30 608n 1.70 667n 1.70 668n 0.30)
rsrc SRC VIN 10k

* driver with its sequencer and level shifters into the sampler, which holds the low level of a previous row
xtop VDDH 0 DVDD VIN OUT IREF CLK RST_N PD_REQ TRK_REQ TRK TRK_N RDY kdh_top
xs VDDH 0 OUT CS TRK TRK_N kdh_sampler
.ic v(cs)=0.30

* KLU factors this matrix far faster than the default solver
.options klu
* A relative tolerance of 1e-3 here halves the time points of this deck. With the sequencer's kit
* cells stepping every clock edge, the top bench at tt (run in ngspice on the tree of commit c921aa8)
* read a held error of 0.00466 % with it against 0.00472 % with the configuration's 1e-4, in 93 s
* against 196 s.
.options reltol=1e-3

.control
set num_threads=1
save v(cs) v(xtop.pd) v(rdy) v(dvdd) v(vddh)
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
let halfh = 0.5 * vecmax(v(vddh))
meas tran rdy_rise when v(rdy)=$&half rise=1
meas tran pd_ref find v(xtop.pd) at=601n
meas tran pd_hold find v(xtop.pd) at=871n
meas tran pd_end find v(xtop.pd) at=895n
let sequence_ok = 1
if rdy_rise > 246e-9
  let sequence_ok = 0
end
if pd_ref > halfh
  let sequence_ok = 0
end
if pd_hold > halfh
  let sequence_ok = 0
end
if pd_end < halfh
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
let source_low = 0.30
let source_high = 1.70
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
