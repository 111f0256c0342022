satin_buffer loop gain, operating point and output noise on the 2 pF column
.include ../cells/satin_buffer.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdda 1

* bench bias, replaced by satin_bias in the channel
xbias vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u
ibias vbp 0 10u

* enabled
voe output_enable 0 {vdd}
voeb output_enable_b 0 0

* storage bus level
vin in 0 dc 1.5 ac 0

* tian probe between out and fb
xdut in out fb output_enable output_enable_b vbp vdda 0 satin_buffer
vprobe out fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

* column
ccolumn out 0 2p

.control
set num_threads=1
let pm_list = vector(2)
let ugf_list = vector(2)
let gain_list = vector(2)
let offset_list = vector(4)
let margin_list = vector(4)
let k = 0
set failed = 0

* loop at the two read levels, saturation also at the ends of the input range
foreach level 1.5 0.64 1.7 0.45
  alter vin dc = $level
  op
  let offset_list[k] = 1e3*(v(out)-v(in))
  let margin = 1e3
  foreach device xmp_tail xmp_in1 xmp_in2 xmp_load
    let headroom = 1e3*(@n.xdut.{$device}.nsg13_hv_pmos[vds]-@n.xdut.{$device}.nsg13_hv_pmos[vdss])
    if headroom < margin
      let margin = headroom
    end
  end
  foreach device xmn_mirror1 xmn_mirror2 xmn_out
    let headroom = 1e3*(@n.xdut.{$device}.nsg13_hv_nmos[vds]-@n.xdut.{$device}.nsg13_hv_nmos[vdss])
    if headroom < margin
      let margin = headroom
    end
  end
  let margin_list[k] = margin

  if k < 2
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 50 100 1g
    set voltage_run = $curplot
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 50 100 1g
    let tv = -{$voltage_run}.v(out)/{$voltage_run}.v(fb)
    let ti = -i(vprobe)/(i(vprobe)+1)
    let tloop = (tv*ti-1)/(tv+ti+2)
    let loop_db = db(tloop)
    let loop_deg = 180/pi*cph(tloop)
    let loop_gain = -1e3
    let crossing = -1
    let crossing_phase = 1e3
    meas ac loop_gain find loop_db at=100
    meas ac crossing when loop_db=0
    meas ac crossing_phase find loop_deg at=crossing
    if crossing > 0 and crossing_phase < 1e3
      let pm_list[k] = 180+crossing_phase
      let ugf_list[k] = crossing
      let gain_list[k] = loop_gain
    else
      set failed = 1
    end
  end
  let k = k+1
end

* output noise at the upper read level
alter vin dc = 1.5
alter vin acmag = 1
noise v(out) vin dec 20 1k 10g
let noise_uv = 1e6*onoise_total

let read_offset = offset_list[0]
if abs(offset_list[1]) > abs(read_offset)
  let read_offset = offset_list[1]
end
let read_margin = vecmin(margin_list[0,1])
let range_margin = vecmin(margin_list)
echo "out - in at 1.5, 0.64, 1.7, 0.45 V: $&offset_list mV"
echo "min vds - vdsat at 1.5, 0.64, 1.7, 0.45 V: $&margin_list mV"
echo "loop at 1.5, 0.64 V: phase margin $&pm_list deg, ugf $&ugf_list Hz, dc gain $&gain_list dB"
echo "op_out_minus_in_mv = $&read_offset"
echo "op_min_vds_minus_vdsat_mv = $&read_margin"
echo "range_min_vds_minus_vdsat_mv = $&range_margin"
echo "output_noise_uv = $&noise_uv"
if $failed = 0
  if abs(read_offset) < 10 and read_margin > 0
    let pm = vecmin(pm_list)
    let ugf_mhz = 1e-6*vecmin(ugf_list)
    let gain = vecmin(gain_list)
    echo "phase_margin_deg = $&pm"
    echo "ugf_mhz = $&ugf_mhz"
    echo "dc_gain_db = $&gain"
  end
end
.endc
.end
