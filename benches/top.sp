Kudzu-drive whole-circuit testbench
.include cells/kd_opamp.spice
.include cells/kd_top.spice

* supplies ramp up in reset, because the operating point of the whole circuit
* with its logic does not converge at ss_cold
vdd VDD 0 pwl(0 0 10n {vdd})
vdvdd DVDD 0 pwl(0 0 10n {dvdd})
vref VREF 0 {vdd}
iref VREF IREF 10u

* clock, reset and requests through kit buffers
vclk CLKI 0 pulse(0 {dvdd} 5n 0.1n 0.1n 4.9n 10n)
xbclk CLK CLKI DVDD 0 sg13g2_buf_2
vrst RSTI 0 pwl(0 0 20n 0 20.1n {dvdd})
xbrst RST_N RSTI DVDD 0 sg13g2_buf_2
vpdr PDRI 0 pwl(0 {dvdd} 32n {dvdd} 32.1n 0 1811n 0 1811.1n {dvdd})
xbpdr PD_REQ PDRI DVDD 0 sg13g2_buf_2

* rows: low reference (500 ns track), step up (50 ns), high reference (500 ns),
* step down with PD_REQ raised mid-track (50 ns)
vtrkr TRKRI 0 pwl(0 0 256n 0 256.1n {dvdd} 756n {dvdd} 756.1n 0
+ 916n 0 916.1n {dvdd} 966n {dvdd} 966.1n 0
+ 1126n 0 1126.1n {dvdd} 1626n {dvdd} 1626.1n 0
+ 1786n 0 1786.1n {dvdd} 1836n {dvdd} 1836.1n 0)
xbtrkr TRK_REQ TRKRI DVDD 0 sg13g2_buf_2

* column source, steps at the start of the short tracks
vsrc SRC 0 pwl(0 0.10 916n 0.10 917n 0.40 1786n 0.40 1787n 0.10)
rsrc SRC VIN 10k

* driver with its sequencer into the sampler
xtop VDD 0 DVDD VIN OUT IREF CLK RST_N PD_REQ TRK_REQ TRK TRK_N RDY kd_top
xs VDD 0 OUT CS TRK TRK_N kd_sampler

.control
set num_threads=1
save v(cs) v(xtop.pd) v(rdy) v(dvdd)
tran 0.5n 2100n

* read every held sample at the end of its 155 ns hold
meas tran ref_low find v(cs) at=911n
meas tran held_up find v(cs) at=1121n
meas tran ref_high find v(cs) at=1781n
meas tran held_down find v(cs) at=1991n

* check the sequence: RDY up, PD low while holding, parked at the end
let half = 0.5 * vecmax(v(dvdd))
meas tran rdy_rise when v(rdy)=$&half rise=1
meas tran pd_hold find v(xtop.pd) at=1991n
meas tran pd_end find v(xtop.pd) at=2090n
let sequence_ok = 1
if rdy_rise > 300e-9
  let sequence_ok = 0
end
if pd_hold > half
  let sequence_ok = 0
end
if pd_end < half
  let sequence_ok = 0
end

let err_up = 100 * abs(held_up - ref_high) / ref_high
let err_down = 100 * abs(held_down - ref_low) / ref_low
let worst = err_up
if err_down > worst
  let worst = err_down
end
if sequence_ok = 0
  echo "top: sequence failed"
  let worst = 100
end
echo "err_pct = $&worst"
.endc
.end
