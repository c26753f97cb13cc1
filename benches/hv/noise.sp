Kudzu-drive hv input noise testbench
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

* column source at mid-range, its resistor noiseless
vsrc SRC 0 dc 1.00 ac 1
rsrc SRC VIN 10k noisy=0

* source resistor replica for its own noise
vrep REPS 0 dc 0 ac 1
rrep REPS REP 10k
rrepload REP 0 1e12 noisy=0

* driver in unity gain into the sampler
xdut VDDH 0 VIN OUT OUT IREF PD kdh_opamp
xs VDDH 0 OUT CS TRK TRKB kdh_sampler

.control
set num_threads=1
noise v(out) vsrc lin 1 1meg 1meg
setplot noise1
let en = inoise_spectrum * 1e9
echo "en_nv = $&en"

* print the source resistor's own thermal noise apart
noise v(rep) vrep lin 1 1meg 1meg
setplot noise2
let source = inoise_spectrum * 1e9
echo "en_source_nv = $&source"
.endc
.end
