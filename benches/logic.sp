Kudzu-drive sequencer testbench
* Runs in a folder that holds header.spice, cells.spice, the compiled RTL kd_seq.vvp, the
* driver model kd_driver.osdi and its card kd_typical.card, as scripts/logic.py prepares it.
.include header.spice
.include cells.spice

vdd VDD 0 {vdd}
vdvdd DVDD 0 {dvdd}

* clock, rising edges on every multiple of 10 ns
vclk CLK 0 pulse(0 {dvdd} 0 0.1n 0.1n 4.9n 10n)

* reset from power-up, released with PD_REQ high, asserted again during the last track
vrst RST_N 0 pwl(0 0 23.3n 0 23.4n {dvdd} 2263.3n {dvdd} 2263.4n 0 2313.7n 0 2313.8n {dvdd})

* park requests: release just after a clock edge, raised mid-track, release just before an edge,
* two pulses shorter than the hold, park when idle, a release parked again before RDY, release,
* raised inside a hold, release, raised two clocks ahead of a track
vpdr PD_REQ 0 pwl(0 {dvdd} 100.5n {dvdd} 100.6n 0
+ 753.7n 0 753.8n {dvdd} 1209.5n {dvdd} 1209.6n 0
+ 1440.3n 0 1440.4n {dvdd} 1460.3n {dvdd} 1460.4n 0
+ 1503.3n 0 1503.4n {dvdd} 1563.3n {dvdd} 1563.4n 0
+ 1800.4n 0 1800.5n {dvdd} 1850.3n {dvdd} 1850.4n 0 1900.4n 0 1900.5n {dvdd} 1965.2n {dvdd} 1965.3n 0
+ 2400.9n 0 2401n {dvdd} 2700.3n {dvdd} 2700.4n 0 2920.4n 0 2920.5n {dvdd})

* track requests, 1 ns after a clock edge as from the timing generator's flop
vtrkr TRK_REQ 0 pwl(0 0 41n 0 41.1n {dvdd} 71n {dvdd} 71.1n 0
+ 321n 0 321.1n {dvdd} 521n {dvdd} 521.1n 0
+ 701n 0 701.1n {dvdd} 901n {dvdd} 901.1n 0
+ 1421n 0 1421.1n {dvdd} 1481n {dvdd} 1481.1n 0
+ 2181n 0 2181.1n {dvdd} 2381n {dvdd} 2381.1n 0
+ 2941n 0 2941.1n {dvdd} 3041n {dvdd} 3041.1n 0)

* column source, moved during tracks and during holds
vsrc SRC 0 pwl(0 0.10 330n 0.10 331n 0.40 560n 0.40 561n 0.25 710n 0.25 711n 0.10
+ 950n 0.10 951n 0.30 1520n 0.30 1521n 0.20 2960n 0.20 2961n 0.35)
rsrc SRC VIN 10k

* sequencer RTL in Icarus
abridge [CLK RST_N PD_REQ TRK_REQ] [d_clk d_rst_n d_pd_req d_trk_req] to_logic
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=0.1n fall_delay=0.1n
aseq [d_clk d_rst_n d_pd_req d_trk_req] [d_pd d_trk d_trk_n d_rdy] kd_seq_rtl
.model kd_seq_rtl d_cosim simulation="ivlng" sim_args=["./kd_seq.vvp"] delay=0.1n
aout [d_pd d_trk d_trk_n d_rdy] [PD_L TRK_L TRK_N_L RDY] to_dvdd
.model to_dvdd dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.1n t_fall=0.1n

* output stage of the synthesised sequencer
xbpd PD PD_L DVDD 0 sg13g2_buf_8
xbtrk TRK TRK_L DVDD 0 sg13g2_buf_8
xbtrkn TRK_N TRK_N_L DVDD 0 sg13g2_buf_8

* driver model in unity gain, with the card that the model bench fits at tt
.include kd_typical.card
ndrv VIN OUT OUT VDD 0 PD kd_typical

* sampler on the driver's output
xs VDD 0 OUT CS TRK TRK_N kd_sampler

.control
pre_osdi kd_driver.osdi
set num_threads=1
save v(clk) v(rst_n) v(pd_req) v(trk_req) v(pd) v(trk) v(trk_n) v(pd_l) v(trk_l) v(trk_n_l) v(rdy)
+ v(src) v(out) v(cs)
tran 0.05n 3300n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata logic.txt v(clk) v(rst_n) v(pd_req) v(trk_req) v(pd) v(trk) v(trk_n) v(pd_l) v(trk_l) v(trk_n_l) v(rdy)
+ v(src) v(out) v(cs)
echo "logic: simulation done"
.endc
.end
