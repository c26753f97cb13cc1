Kudzu-drive hv level shifter testbench

* supplies, the shifter's VDDH through its own ammeter
vvddh VDDH 0 {vdd}
vishift VDDH VDDHL 0
vdvdd DVDD 0 {dvdd}
vdbench DBENCH 0 {dvdd}

* one rising and one falling input edge through a kit buffer
vain AI 0 pwl(0 0 5n 0 5.1n {dvdd} 105n {dvdd} 105.1n 0)
xbuf A AI DBENCH 0 sg13g2_buf_2

* shifter into the sampler gates over their routes
xls DVDD VDDHL 0 A TRK TRK_N kdh_ls
xcwtrk TRK 0 cparasitic c=20f
xcwtrkn TRK_N 0 cparasitic c=20f

* sampler with its input at 1.00 V through the column's 10 kOhm
vsrc SRC 0 1.0
rsrc SRC IN 10k
xs VDDH 0 IN CS TRK TRK_N kdh_sampler
.ic v(cs)=1.0

.control
set num_threads=1
save v(a) v(trk) v(trk_n) v(dvdd) v(vddh) i(vishift) i(vdvdd)
tran 10p 200n 0 20p

let half_dvdd = 0.5 * vecmax(v(dvdd))
let half_vddh = 0.5 * vecmax(v(vddh))
let high = 0.9 * vecmax(v(vddh))
let low = 0.1 * vecmax(v(vddh))

* count edges that left one rail and reached 90 % of the swing to the other
meas tran trk_start find v(trk) at=4n
meas tran trkn_start find v(trk_n) at=4n
meas tran trk_mid find v(trk) at=100n
meas tran trkn_mid find v(trk_n) at=100n
meas tran trk_end find v(trk) at=200n
meas tran trkn_end find v(trk_n) at=200n
let flipped = 0
if trk_start < low
  if trk_mid > high
    let flipped = flipped + 1
  end
end
if trkn_start > high
  if trkn_mid < low
    let flipped = flipped + 1
  end
end
if trk_mid > high
  if trk_end < low
    let flipped = flipped + 1
  end
end
if trkn_mid < low
  if trkn_end > high
    let flipped = flipped + 1
  end
end
echo "flipped = $&flipped"

* delay and skew only when every edge arrived
if flipped = 4
  meas tran a_rise when v(a)=half_dvdd rise=1
  meas tran a_fall when v(a)=half_dvdd fall=1
  meas tran trk_rise when v(trk)=half_vddh rise=1
  meas tran trkn_fall when v(trk_n)=half_vddh fall=1
  meas tran trk_fall when v(trk)=half_vddh fall=1
  meas tran trkn_rise when v(trk_n)=half_vddh rise=1
  let delays = vector(4)
  let delays[0] = trk_rise - a_rise
  let delays[1] = trkn_fall - a_rise
  let delays[2] = trk_fall - a_fall
  let delays[3] = trkn_rise - a_fall
  let t_delay_ns = 1e9 * vecmax(delays)
  let skews = vector(2)
  let skews[0] = abs(trk_rise - trkn_fall)
  let skews[1] = abs(trk_fall - trkn_rise)
  let skew_ns = 1e9 * vecmax(skews)
  echo "t_delay_ns = $&t_delay_ns"
  echo "skew_ns = $&skew_ns"
else
  echo "ls: not every output edge arrived, no delay or skew"
end

* static currents over the last 10 ns of each state
meas tran vddh_high avg i(vishift) from=90n to=100n
meas tran vddh_low avg i(vishift) from=190n to=200n
meas tran dvdd_high avg i(vdvdd) from=90n to=100n
meas tran dvdd_low avg i(vdvdd) from=190n to=200n
let i_vddh_a_high_ua = 1e6 * vddh_high
let i_vddh_a_low_ua = 1e6 * vddh_low
let i_dvdd_a_high_ua = -1e6 * dvdd_high
let i_dvdd_a_low_ua = -1e6 * dvdd_low
let i_vddh_static_ua = max(i_vddh_a_high_ua, i_vddh_a_low_ua)
let i_dvdd_static_ua = max(i_dvdd_a_high_ua, i_dvdd_a_low_ua)
echo "i_vddh_static_ua = $&i_vddh_static_ua"
echo "i_dvdd_static_ua = $&i_dvdd_static_ua"
echo "i_vddh_a_high_ua = $&i_vddh_a_high_ua"
echo "i_vddh_a_low_ua = $&i_vddh_a_low_ua"
echo "i_dvdd_a_high_ua = $&i_dvdd_a_high_ua"
echo "i_dvdd_a_low_ua = $&i_dvdd_a_low_ua"
.endc
.end
