satin_bias wake from sleep with loaded vbp, vref and vref_bus
.include ../cells/satin_level_shifter.spice
.include ../cells/satin_bias.spice

* supplies
vsupply vsup 0 {vdd}
rsupply vsup vdda 1
vrail rail 0 3.3
vrail_set rail_set 0 3.3
vddl_source vddl_s 0 {vddl}
rddl vddl_s vddl 1

* iref source on its own rail, gate held by a bench diode
xiref_set gset gset rail_set rail_set sg13_hv_pmos w=5u l=10u
iiref_set gset 0 10u
xiref iref gset rail rail sg13_hv_pmos w=5u l=10u

* controls, wake at 1 us with kick for 2 us
* they pass through the kit's buffer and the level shifters, as in the channel, because the kick
* dummies are sized for the shifters' edges and skew, which ideal sources through 1 kohm do not have
va_sleep a_sleep 0 pwl(0 {vddl} 1u {vddl} 1.001u 0)
va_kick a_kick 0 pwl(0 0 1u 0 1.001u {vddl} 3u {vddl} 3.001u 0)
xb_sleep sleep_l a_sleep vddl 0 sg13g2_buf_1
xb_kick kick_l a_kick vddl 0 sg13g2_buf_1
cw_sleep_l sleep_l 0 20f
cw_kick_l kick_l 0 20f
xls_sleep sleep_l sleep sleep_b vddl vdda 0 satin_level_shifter
xls_kick kick_l kick kick_b vddl vdda 0 satin_level_shifter
cw_sleep sleep 0 10f
cw_sleep_b sleep_b 0 10f
cw_kick kick 0 10f
cw_kick_b kick_b 0 10f

xdut iref vref vref_bus vbp vbp_ota ota_sleep ota_sleep_b sleep sleep_b kick kick_b 0 vdda vdda 0 satin_bias

* vbp consumers, drains held at 1.5 V
xtail dtail vbp_ota vdda vdda sg13_hv_pmos w=60u l=2u ng=6
xbuf1 dbuf1 vbp vdda vdda sg13_hv_pmos w=5u l=2u
xbuf2 dbuf2 vbp vdda vdda sg13_hv_pmos w=25u l=2u ng=3
vtail dtail hold 0
vbuf1 dbuf1 hold 0
vbuf2 dbuf2 hold 0
vhold hold 0 1.5

* integrator reference side
cref vref 0 2.2p

* storage bus, reset every 520 ns after wake and pulled to 0.8 V between resets
vreset reset 0 pulse(0 {vdd} 1.52u 1n 1n 100n 520n)
vreset_b reset_b 0 pulse({vdd} 0 1.52u 1n 1n 100n 520n)
xbus_n vref_bus reset bus 0 sg13_hv_nmos w=2u l=0.45u
xbus_p vref_bus reset_b bus vdda sg13_hv_pmos w=4u l=0.4u
cbus bus 0 0.14p
rpull bus pull 1meg
vpull pull 0 0.8

* gmin stepping ends at 1e-15, the floor the kit's models carry themselves, because from the default
* 1e-12 the last step to none failed for the awake operating point at fs_hot
* trtol 200 loosens the truncation-error bound alone, because at the default of 7 every control edge
* took 200 to 700 time points; reltol still bounds each point's solution
.options method=gear trtol=200 reltol=1e-5 gmin=1e-15
.csparam vddl_value = {vddl}
.control
set num_threads=1
save v(vref) v(vref_bus) v(bus) i(vsupply) i(vrail) i(vtail) i(vbuf1) i(vbuf2)

* settled state: the awake operating point, since the gate filter of the vref mirror
* holds for milliseconds and five of its time constants are too long to simulate
let logic = vddl_value
alter @va_sleep[pwl] = [ 0 0 1 0 ]
set vref_end = -1
set tail_end = 0
set buf1_end = 0
set buf2_end = 0
op
let value = v(vref)
set vref_end = "$&value"
let value = i(vtail)
set tail_end = "$&value"
let value = i(vbuf1)
set buf1_end = "$&value"
let value = i(vbuf2)
set buf2_end = "$&value"
alter @va_sleep[pwl] = [ 0 $&logic 1e-6 $&logic 1.001e-6 0 ]

tran 2n 21u 0 20n
let ok = 1
let vref_end = $vref_end
let tail_end = $tail_end
let buf1_end = $buf1_end
let buf2_end = $buf2_end
if vref_end < 0 or tail_end = 0 or buf1_end = 0 or buf2_end = 0
  let ok = 0
end
let err_vref = abs(v(vref) - vref_end)
let err_tail = abs(i(vtail) / tail_end - 1)
let err_buf1 = abs(i(vbuf1) / buf1_end - 1)
let err_buf2 = abs(i(vbuf2) / buf2_end - 1)

* settling, last exit from each band
meas tran t_vref when err_vref=50u cross=last
meas tran t_tail when err_tail=1m cross=last
meas tran t_buf1 when err_buf1=1m cross=last
meas tran t_buf2 when err_buf2=1m cross=last
meas tran late_vref max err_vref from=16u to=21u
meas tran late_tail max err_tail from=16u to=21u
meas tran late_buf1 max err_buf1 from=16u to=21u
meas tran late_buf2 max err_buf2 from=16u to=21u

* a band still left late in the run means no settling to the awake state
if late_vref > 50u
  let ok = 0
end
if late_tail > 1m
  let ok = 0
end
if late_buf1 > 1m
  let ok = 0
end
if late_buf2 > 1m
  let ok = 0
end

meas tran vref_3us find v(vref) at=4u
meas tran dip max err_vref from=4u to=21u
meas tran sleep_vdda avg i(vsupply) from=0.5u to=0.99u
meas tran sleep_rail avg i(vrail) from=0.5u to=0.99u
meas tran active_vdda find i(vsupply) at=21u

let t_last = vecmax(t_vref)
if t_tail > t_last
  let t_last = t_tail
end
if t_buf1 > t_last
  let t_last = t_buf1
end
if t_buf2 > t_last
  let t_last = t_buf2
end
let settle = (t_last - 1u) * 1e6
let vref_err = (vref_3us - vref_end) * 1e6
let sleep = -(sleep_vdda + sleep_rail) * 1e6
let consumers = tail_end + buf1_end + buf2_end
let active = (-active_vdda - consumers) * 1e6
let dip_uv = dip * 1e6
print t_vref t_tail t_buf1 t_buf2 late_vref late_tail late_buf1 late_buf2
print consumers

if ok = 1
  echo "settle_us = $&settle"
end
echo "vref_v = $&vref_end"
echo "vref_error_at_3us_uv = $&vref_err"
echo "sleep_ua = $&sleep"
echo "active_ua = $&active"
echo "vref_bus_dip_uv = $&dip_uv"
.endc
.end
