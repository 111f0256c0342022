satin_level_shifter delay, output skew and static current with 60 fF loads
.include ../cells/satin_level_shifter.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda_source 1
vmeter vdda_source vdda 0
vlogic logic 0 {vddl}
rlogic logic vddl 1

* logic input through the kit buffer, rising at 50 ns and falling at 250 ns
vstimulus stimulus 0 pwl(0 0 50n 0 51n {vddl} 250n {vddl} 251n 0)
xdriver in stimulus vddl 0 sg13g2_buf_1

xdut in out out_b vddl vdda 0 satin_level_shifter
cout out 0 60f
cout_b out_b 0 60f

.options method=gear
.csparam logic_rail = {vddl}
.csparam analog_rail = {vdd}
.control
set num_threads=1
save v(in) v(out) v(out_b) i(vmeter)
tran 0.01n 450n 0 20n
let half_logic = logic_rail/2
let half_analog = analog_rail/2
let ok = 1
let delays = vector(4)
let skews = vector(2)
let statics = vector(2)

* rising input
let t_in = -1
let t_out = -1
let t_out_b = -1
meas tran t_in when v(in)=$&half_logic rise=1
meas tran t_out when v(out)=$&half_analog rise=1
meas tran t_out_b when v(out_b)=$&half_analog fall=1
if t_in < 0 or t_out < 0 or t_out_b < 0
  let ok = 0
end
let delays[0] = t_out-t_in
let delays[1] = t_out_b-t_in
let skews[0] = abs(t_out-t_out_b)

* falling input
let t_in = -1
let t_out = -1
let t_out_b = -1
meas tran t_in when v(in)=$&half_logic fall=1
meas tran t_out when v(out)=$&half_analog fall=1
meas tran t_out_b when v(out_b)=$&half_analog rise=1
if t_in < 0 or t_out < 0 or t_out_b < 0
  let ok = 0
end
let delays[2] = t_out-t_in
let delays[3] = t_out_b-t_in
let skews[1] = abs(t_out-t_out_b)

* static current in both states
let high_state = -1
let low_state = -1
meas tran high_state avg i(vmeter) from=200n to=245n
meas tran low_state avg i(vmeter) from=400n to=445n
let statics[0] = abs(high_state)
let statics[1] = abs(low_state)
let level_high = -1
let level_low = -1
meas tran level_high find v(out) at=245n
meas tran level_low find v(out_b) at=245n

echo "delays out rise, out_b fall, out fall, out_b rise: $&delays s"
echo "skews rising, falling: $&skews s"
echo "static vdda current high, low: $&statics A"
if ok = 1 and level_high > 0.9*analog_rail and level_low < 0.1*analog_rail and level_low > -1
  let delay_ns = 1e9*vecmax(delays)
  let skew_ns = 1e9*vecmax(skews)
  let static_ua = 1e6*vecmax(statics)
  echo "delay_ns = $&delay_ns"
  echo "skew_ns = $&skew_ns"
  echo "static_ua = $&static_ua"
end
.endc
.end
