Kudzu-drive settling testbench
.include cells/kd_opamp.spice

* supplies and reference
vdd VDD 0 {vdd}
vdbench DBENCH 0 {dvdd}
vref VREF 0 {vdd}
iref VREF IREF 10u

* control through kit buffers
vpd PDI 0 0
xbpd PD PDI DBENCH 0 sg13g2_buf_2
vtrk TRKI 0 {dvdd}
xbtrk TRK TRKI DBENCH 0 sg13g2_buf_2
vtrkb TRKBI 0 0
xbtrkb TRKB TRKBI DBENCH 0 sg13g2_buf_2

* column source, four step pairs with 1 ns edges
vsrc SRC 0 pwl(0 0.10 100n 0.10 101n 0.40 300n 0.40 301n 0.10 500n 0.10 501n 0.11 700n 0.11 701n 0.10
+ 900n 0.10 901n 0.39 1100n 0.39 1101n 0.40 1300n 0.40 1301n 0.39 1500n 0.39 1501n 0.20 1700n 0.20 1701n 0.30
+ 1900n 0.30 1901n 0.20 2100n 0.20 2101n 0.10)
rsrc SRC VIN 10k

* driver in unity gain into the sampler
xdut VDD 0 VIN OUT OUT IREF PD kd_opamp
xs VDD 0 OUT CS TRK TRKB kd_sampler

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(vin) v(cs)
tran 0.05n 2300n
wrdata settle.txt v(src) v(vin) v(cs)
.endc
.end
