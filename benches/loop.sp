Kudzu-drive loop-gain testbench
.include cells/kd_opamp.spice

* supplies and reference
vdd VDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vref VREF 0 {vdd}
iref VREF IREF 10u

* control through kit buffers
vpd PDI 0 0
xbpd PD PDI DVDD 0 sg13g2_buf_2
vtrk TRKI 0 {dvdd}
xbtrk TRK TRKI DVDD 0 sg13g2_buf_2
vtrkb TRKBI 0 0
xbtrkb TRKB TRKBI DVDD 0 sg13g2_buf_2

* column source
vsrc SRC 0 dc 0.25
rsrc SRC VIN 10k

* loop broken between OUT (x) and INN (y) by a series voltage and a shunt current
xdut VDD 0 VIN Y X IREF PD kd_opamp
vinj Y X dc 0 ac 1
iinj 0 X dc 0 ac 0
xs VDD 0 X CS TRK TRKB kd_sampler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* saturation margins of stage 1 at both ends of the range (model vds - vdss)
alter vsrc dc = 0.10
op
let low_end = vector(6)
let low_end[0] = @n.xdut.xs1.xsk1.nsg13_lv_nmos[vsat]
let low_end[1] = @n.xdut.xs1.xsk2.nsg13_lv_nmos[vsat]
let low_end[2] = @n.xdut.xs1.xcn1.nsg13_lv_nmos[vsat]
let low_end[3] = @n.xdut.xs1.xcn2.nsg13_lv_nmos[vsat]
let low_end[4] = @n.xdut.xs1.xup.nsg13_lv_pmos[vsat]
let low_end[5] = @n.xdut.xs1.xun.nsg13_lv_pmos[vsat]
let margin_bottom = 1e3 * vecmin(low_end)
echo "margin_bottom_mv = $&margin_bottom"
alter vsrc dc = 0.40
op
let high_end = vector(3)
let high_end[0] = @n.xdut.xs1.xtail.nsg13_lv_pmos[vsat]
let high_end[1] = @n.xdut.xs1.xup.nsg13_lv_pmos[vsat]
let high_end[2] = @n.xdut.xs1.xun.nsg13_lv_pmos[vsat]
let margin_top = 1e3 * vecmin(high_end)
echo "margin_top_mv = $&margin_top"

* output at 0.10 V
alter vsrc dc = 0.10
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 10 10g
wrdata loop_p100_v.txt v(x) v(y)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 10g
wrdata loop_p100_i.txt i(vinj)

* output at 0.175 V
alter vsrc dc = 0.175
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 10 10g
wrdata loop_p175_v.txt v(x) v(y)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 10g
wrdata loop_p175_i.txt i(vinj)

* output at 0.25 V
alter vsrc dc = 0.25
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 10 10g
wrdata loop_p250_v.txt v(x) v(y)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 10g
wrdata loop_p250_i.txt i(vinj)

* output at 0.325 V
alter vsrc dc = 0.325
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 10 10g
wrdata loop_p325_v.txt v(x) v(y)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 10g
wrdata loop_p325_i.txt i(vinj)

* output at 0.40 V
alter vsrc dc = 0.40
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 10 10g
wrdata loop_p400_v.txt v(x) v(y)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 10g
wrdata loop_p400_i.txt i(vinj)
.endc
.end
