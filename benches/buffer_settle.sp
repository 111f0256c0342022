satin_buffer settling of a 0.8 V storage bus step on the 2 pF column
.include ../cells/satin_buffer.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdda 1
vmeter vdda vdda_buffer 0

* bench bias, replaced by satin_bias in the channel
xbias vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u
ibias vbp 0 10u

* output_enable from 1 ns edges through 1 kohm, asserted at 1 us
voe enable_source 0 pwl(0 0 1u 0 1.001u {vdd})
roe enable_source output_enable 1k
voeb enable_b_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
roeb enable_b_source output_enable_b 1k

* storage bus, 0.8 V down at 3 us and up at 6 us
vbus bus_source 0 pwl(0 1.5 3u 1.5 3.001u 0.7 6u 0.7 6.001u 1.5)
rbus bus_source in 1k
cbus in 0 150f

xdut in out out output_enable output_enable_b vbp vdda_buffer 0 satin_buffer
ccolumn out 0 2p

* the bench starts the column at 0 V, so that the first read after enable slews it fully
.ic v(out)=0

.options method=gear reltol=1e-5
.control
set num_threads=1
save v(out) v(in) i(vmeter) v(xdut.tail) v(xdut.mirror) v(xdut.stage1)
tran 1n 9u 0 20n

* powered down before output_enable
let off_current = 1
let off_tail = -1
let off_stage1 = -1
meas tran off_current avg i(vmeter) from=0.5u to=0.9u
meas tran off_tail find v(xdut.tail) at=0.9u
meas tran off_mirror find v(xdut.mirror) at=0.9u
meas tran off_stage1 find v(xdut.stage1) at=0.9u
echo "powered down: tail $&off_tail, mirror $&off_mirror, stage1 $&off_stage1 V"

* error 300 ns after enable, where the bus reset opens, against the level just before the first step
let enable_at = -1
let enable_final = -1
meas tran enable_at find v(out) at=1.3u
meas tran enable_final find v(out) at=2.99u

* error 400 ns after each step against the level just before the next one
let fall_at = -1
let fall_final = 1
let rise_at = -1
let rise_final = 1
meas tran fall_at find v(out) at=3.4u
meas tran fall_final find v(out) at=5.99u
meas tran rise_at find v(out) at=6.4u
meas tran rise_final find v(out) at=8.99u
let fall_error = 1e6*abs(fall_at-fall_final)
let rise_error = 1e6*abs(rise_at-rise_final)
echo "settling error $&fall_error uV falling, $&rise_error uV rising"
if fall_at > 0 and fall_final < 1 and rise_at > 0 and rise_final < 1.6
  let settle_error = max(fall_error, rise_error)
  echo "settle_error_uv = $&settle_error"
end
if enable_at > 0 and enable_final > 1.4
  let enable_error = 1e6*abs(enable_at-enable_final)
  echo "enable_error_uv = $&enable_error"
end
if abs(off_current) < 1
  let off_current_na = 1e9*abs(off_current)
  echo "off_current_na = $&off_current_na"
end
.endc
.end
