Kudzu-drive hv wake-up testbench, rising
.include cells/hv/kdh_opamp.spice
.include cells/hv/kdh_top.spice
.param vlevel=1.70 cspre=0.30

* supplies and reference
vdd VDDH 0 {vdd}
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

* driver with its sequencer and level shifters into the sampler, sample preset to the far end
xtop VDDH 0 DVDD VIN OUT IREF CLK RST_N PD_REQ TRK_REQ TRK TRK_N RDY kdh_top
xs VDDH 0 OUT CS TRK TRK_N kdh_sampler
.ic v(cs)={cspre}

* KLU factors this matrix far faster than the default solver
.options klu
* A relative tolerance of 1e-3 here halves the time points of this deck. With the sequencer's kit
* cells stepping every clock edge, the top bench at tt (run in ngspice on the tree of commit c921aa8)
* read a held error of 0.00466 % with it against 0.00472 % with the configuration's 1e-4, in 93 s
* against 196 s.
.options reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd_req) v(cs) v(src)

* settle up to the top of the range
tran 0.5n 342n
wrdata wake_up.txt v(pd_req) v(cs) v(src)
.endc
.end
