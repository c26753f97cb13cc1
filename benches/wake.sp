Kudzu-drive wake-up testbench
.include cells/kd_opamp.spice
.include cells/kd_top.spice
.param vlevel=0.10 cspre=0.40

* supplies and reference
vdd VDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vdbench DBENCH 0 {dvdd}
vref VREF 0 {vdd}
iref VREF IREF 10u

* clock, reset and requests through kit buffers
vclk CLKI 0 pulse(0 {dvdd} 5n 0.1n 0.1n 4.9n 10n)
xbclk CLK CLKI DBENCH 0 sg13g2_buf_2
vrst RSTI 0 pwl(0 0 20n 0 20.1n {dvdd})
xbrst RST_N RSTI DBENCH 0 sg13g2_buf_2
* release at 42 ns, and end each run 300 ns later so that the last 5 ns give the settled value
vpdr PDRI 0 pwl(0 {dvdd} 42n {dvdd} 42.1n 0)
xbpdr PD_REQ PDRI DBENCH 0 sg13g2_buf_2
vtrkr TRKRI 0 {dvdd}
xbtrkr TRK_REQ TRKRI DBENCH 0 sg13g2_buf_2

* column source
vsrc SRC 0 dc {vlevel}
rsrc SRC VIN 10k

* driver with its sequencer into the sampler, sample preset to the far end
xtop VDD 0 DVDD VIN OUT IREF CLK RST_N PD_REQ TRK_REQ TRK TRK_N RDY kd_top
xs VDD 0 OUT CS TRK TRK_N kd_sampler
.ic v(cs)={cspre}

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
set wr_singlescale
set wr_vecnames
save v(pd_req) v(cs) v(src)

* settle down to the bottom of the range
tran 0.5n 342n
wrdata wake_down.txt v(pd_req) v(cs) v(src)
.endc
.end
