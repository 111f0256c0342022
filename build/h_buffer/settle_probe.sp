satin_buffer settling of a 0.8 V storage bus step on the 2 pF column
.include ../../cells/satin_buffer.spice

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

.options method=gear reltol=1e-5
.control
set num_threads=1
save v(out) v(in) i(vmeter)
tran 1n 9u 0 20n
let off_current_na = -1
let fall_error = -1
let rise_error = -1
meas tran off_current_na avg i(vmeter) from=0.5u to=0.9u
meas tran fall_at find v(out) at=3.4u
meas tran fall_final find v(out) at=5.99u
meas tran rise_at find v(out) at=6.4u
meas tran rise_final find v(out) at=8.99u
let off_current_na = 1e9*off_current_na
let fall_error = 1e6*abs(fall_at-fall_final)
let rise_error = 1e6*abs(rise_at-rise_final)
foreach t 3.1u 3.2u 3.3u 3.4u 3.5u 3.7u 4u 4.5u 5u 5.5u 6.1u 6.2u 6.3u 6.4u 6.5u 7u 8u
  meas tran vv find v(out) at=$t
  echo "t $t out $&vv"
end
echo "settling error $&fall_error uV falling, $&rise_error uV rising, off current $&off_current_na nA"
if fall_error >= 0 and rise_error >= 0
  let settle_error = max(fall_error, rise_error)
  echo "settle_error_uv = $&settle_error"
end
if off_current_na > -1e9
  echo "off_current_na = $&off_current_na"
end
.endc
.end
