kd_seq transistor-level smoke test

* Run from a scratch folder holding the kit's .spiceinit, with PDK=ihp-sg13g2, after make rtl. The kit's
* models and cells are found through the sourcepath that its .spiceinit sets.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../build/rtl/kd_seq.spice

.param vdd = 1.2

* Supply
vdd vdd 0 {vdd}
vss vss 0 0

* Clock at 100 MHz with rising edges at 5 ns + k * 10 ns
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

* Reset, then again at 1000 ns while running
vrst rst_src 0 pwl(0 0 22n 0 22.05n {vdd} 1000n {vdd} 1000.05n 0 1030n 0 1030.05n {vdd})

* Park requests, asynchronous. The one at 352 ns lands during a track, the one at 782 ns within the hold.
vpdr pdr_src 0 pwl(0 {vdd} 52n {vdd} 52.05n 0 352n 0 352.05n {vdd} 652n {vdd} 652.05n 0
+ 782n 0 782.05n {vdd} 932n {vdd} 932.05n 0)

* Track requests, 1 ns after a clock edge. The ones at 10 ns and 586 ns must be blocked.
vtrq trq_src 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 306n 0 306.05n {vdd} 406n {vdd} 406.05n 0
+ 586n 0 586.05n {vdd} 606n {vdd} 606.05n 0 706n 0 706.05n {vdd} 756n {vdd} 756.05n 0)

* Drive the inputs through kit buffers
xbclk clk clk_src vdd vss sg13g2_buf_2
xbrst rst_n rst_src vdd vss sg13g2_buf_2
xbpdr pd_req pdr_src vdd vss sg13g2_buf_2
xbtrq trk_req trq_src vdd vss sg13g2_buf_2

xdut clk rst_n pd_req trk_req pd trk trk_n rdy vdd vss kd_seq

* Loads
cpd pd 0 300f     $ park switches
ctrk trk 0 100f   $ sampler gate, upper estimate
ctrkn trk_n 0 100f
crdy rdy 0 10f

.option method=gear reltol=1e-4

.control
set num_threads=1
save clk rst_n pd_req trk_req pd trk trk_n rdy i(vdd)
* A 1 ns output step lets the solver take 1 ns steps between edges, where 100 ps forced them
* (ngspice caps the step at the output step); the edges are still resolved by the truncation error
* control; in a trial run every time measured below moved by 0.2 ps or less against 100 ps, and the
* mean supply current by 0.002 %
tran 1n 1060n

echo "seq_smoke: measuring reset"
meas tran pd_in_reset find v(pd) at=15n
meas tran trk_max_reset max v(trk) from=5n to=22n
meas tran trkn_min_reset min v(trk_n) from=5n to=22n
meas tran rdy_in_reset find v(rdy) at=15n

echo "seq_smoke: measuring release, ready and the first track"
meas tran pdreq_fall1 when v(pd_req)=0.6 fall=1
meas tran pd_fall1 when v(pd)=0.6 fall=1
meas tran rdy_rise1 when v(rdy)=0.6 rise=1
meas tran trk_rise1 when v(trk)=0.6 rise=1
meas tran trkn_fall1 when v(trk_n)=0.6 fall=1
meas tran trk_fall1 when v(trk)=0.6 fall=1
meas tran trkn_rise1 when v(trk_n)=0.6 rise=1
meas tran pd_rise1 when v(pd)=0.6 rise=1
meas tran rdy_fall1 when v(rdy)=0.6 fall=1
meas tran trk_max_parked max v(trk) from=580n to=620n

echo "seq_smoke: measuring the second track and a park within the hold"
meas tran pd_fall2 when v(pd)=0.6 fall=2
meas tran trk_fall2 when v(trk)=0.6 fall=2
meas tran rdy_rise2 when v(rdy)=0.6 rise=2
meas tran pd_rise2 when v(pd)=0.6 rise=2

echo "seq_smoke: measuring reset while running"
meas tran rst_fall when v(rst_n)=0.6 fall=1 from=900n
meas tran pd_rise3 when v(pd)=0.6 rise=3
meas tran idd_avg avg i(vdd) from=20n to=1060n

* Derive times in ns and skews in ps
let release_ns = (pd_fall1 - pdreq_fall1) / 1n
let ready_ns = (rdy_rise1 - pd_fall1) / 1n
let ready2_ns = (rdy_rise2 - pd_fall2) / 1n
let hold_ns = (pd_rise1 - trk_fall1) / 1n
let hold2_ns = (pd_rise2 - trk_fall2) / 1n
let ready_drop_ps = (rdy_fall1 - pd_rise1) / 1p
let skew_on_ps = (trkn_fall1 - trk_rise1) / 1p
let skew_off_ps = (trkn_rise1 - trk_fall1) / 1p
let reset_ps = (pd_rise3 - rst_fall) / 1p
print release_ns ready_ns ready2_ns hold_ns hold2_ns ready_drop_ps skew_on_ps skew_off_ps reset_ps

* Check. A failed measurement leaves its flag at zero.
let ok_reset = 0
let ok_reset = (pd_in_reset gt 1.1) & (trk_max_reset lt 0.1) & (trkn_min_reset gt 1.1) & (rdy_in_reset lt 0.1)
let ok_release = 0
let ok_release = (release_ns gt 20) & (release_ns lt 30)
let ok_ready = 0
let ok_ready = (abs(ready_ns - 160) lt 2) & (abs(ready2_ns - 160) lt 2) & (ready_drop_ps lt 500)
let ok_hold = 0
let ok_hold = (hold_ns ge 160) & (hold_ns lt 180) & (hold2_ns ge 160) & (hold2_ns lt 180)
let ok_track = 0
let ok_track = (trk_max_parked lt 0.1) & (abs(skew_on_ps) lt 100) & (abs(skew_off_ps) lt 100)
let ok_async = 0
let ok_async = (reset_ps gt 0) & (reset_ps lt 2000)
print ok_reset ok_release ok_ready ok_hold ok_track ok_async
let failures = 6 - ok_reset - ok_release - ok_ready - ok_hold - ok_track - ok_async
if failures = 0
  echo "seq_smoke: PASS"
else
  echo "seq_smoke: FAIL ($&failures checks)"
end
quit
.endc

.end
