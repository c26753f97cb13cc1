Kudzu-drive hv whole-circuit testbench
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

* release at 32 ns, park requested during the last hold
vpdr PDRI 0 pwl(0 {dvdd} 32n {dvdd} 32.1n 0 666n 0 666.1n {dvdd})
xbpdr PD_REQ PDRI DBENCH 0 sg13g2_buf_2

* rows: step up (50 ns of track), high reference (200 ns of track)
vtrkr TRKRI 0 pwl(0 0 246n 0 246.1n {dvdd} 296n {dvdd} 296.1n 0
+ 456n 0 456.1n {dvdd} 656n {dvdd} 656.1n 0)
xbtrkr TRK_REQ TRKRI DBENCH 0 sg13g2_buf_2

* column source, the whole range at the start of the short track
vsrc SRC 0 pwl(0 0.30 247n 0.30 248n 1.70)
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
tran 0.5n 840n

* read every held sample at the end of its 155 ns hold
meas tran held_up find v(cs) at=451n
meas tran ref_high find v(cs) at=811n

* check the sequence: RDY up before the first row, PD low while holding, parked at the end
let half = 0.5 * vecmax(v(dvdd))
let halfh = 0.5 * vecmax(v(vddh))
meas tran rdy_rise when v(rdy)=$&half rise=1
meas tran pd_step find v(xtop.pd) at=451n
meas tran pd_hold find v(xtop.pd) at=811n
meas tran pd_end find v(xtop.pd) at=835n
let sequence_ok = 1
if rdy_rise > 246e-9
  let sequence_ok = 0
end
if pd_step > halfh
  let sequence_ok = 0
end
if pd_hold > halfh
  let sequence_ok = 0
end
if pd_end < halfh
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
