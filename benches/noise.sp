Kudzu-drive input noise testbench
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

* column source at mid-range, its resistor noiseless
vsrc SRC 0 dc 0.25 ac 1
rsrc SRC VIN 10k noisy=0

* source resistor replica for its own noise
vrep REPS 0 dc 0 ac 1
rrep REPS REP 10k
rrepload REP 0 1e12 noisy=0

* driver in unity gain into the sampler
xdut VDD 0 VIN OUT OUT IREF PD kd_opamp
xs VDD 0 OUT CS TRK TRKB kd_sampler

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
