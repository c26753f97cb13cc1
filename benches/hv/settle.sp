Kudzu-drive hv settling testbench
.include cells/hv/kdh_opamp.spice
.include cells/hv/kdh_ls.spice

* supplies and reference
vdd VDDH 0 {vdd}
vdbench DBENCH 0 {dvdd}
vref VREF 0 {vdd}
iref VREF IREF 10u

* power-down low and the sampler gates on, each through a kit buffer and a level shifter
vpd PDI 0 0
xbpd PDL PDI DBENCH 0 sg13g2_buf_2
xlspd DBENCH VDDH 0 PDL PD PDB kdh_ls
vtrk TRKI 0 {dvdd}
xbtrk TRKL TRKI DBENCH 0 sg13g2_buf_2
xlstrk DBENCH VDDH 0 TRKL TRK TRKB kdh_ls

* column source, step pairs with 1 ns edges
* Start at 0.80 V, because the 0.80 to 1.20 V pair shares no level with the others
* and one step from 0.80 to 0.30 V joins the two groups.
vsrc SRC 0 pwl(0 0.80 100n 0.80 101n 1.20 300n 1.20 301n 0.80 500n 0.80 501n 0.30
+ 700n 0.30 701n 0.32 900n 0.32 901n 0.30 1100n 0.30 1101n 1.70 1300n 1.70 1301n 1.68
+ 1500n 1.68 1501n 1.70 1700n 1.70 1701n 0.30)
rsrc SRC VIN 10k

* driver in unity gain into the sampler
xdut VDDH 0 VIN OUT OUT IREF PD kdh_opamp
xs VDDH 0 OUT CS TRK TRKB kdh_sampler

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(vin) v(cs)
tran 0.05n 1900n
wrdata settle.txt v(src) v(vin) v(cs)
.endc
.end
