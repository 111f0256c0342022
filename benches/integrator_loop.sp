satin_integrator loop gain in the reset and integrating states, Tian probe between out and fb
.include ../cells/satin_channel.spice
.include ../cells/satin_level_shifter.spice
.include ../cells/satin_bias.spice
.include ../cells/satin_integrator.spice
.include ../cells/satin_storage.spice
.include ../cells/satin_buffer.spice
.include satin_fixture.spice

* rails through 1 ohm
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda 1

* bias and reference, awake with kick released
xiref iref irail satin_iref_source
xbias iref vref vref_bus vbp vbp_ota ota_sleep ota_sleep_b 0 vdda 0 vdda 0 vdda vdda 0 satin_bias

* reset control at rail levels, closed for the operating point
vreset reset 0 {vdd}
vreset_b reset_b 0 0

* detector without its dc leakage
cdetector inn 0 0.3p

* integrator with the tian probe between out and fb
xintegrator inn ref vref out fb reset reset_b 0 vdda vbp_ota vdda 0 satin_integrator
vprobe out fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

* bench-only dc paths for the integrating state, noiseless and far below the loop band
* junction leakage near 0.3 pA at 70 c would move inn and ref by 0.3 v through 1 tohm, so the paths are 1 gohm
rpath_feedback inn fb 1e9 noisy=0
rpath_reference ref vref 1e9 noisy=0

* slots 2 to 8 hold a dark level, since a floating held node settles wherever leakage puts it and biases its switches
rheld2 xstorage.held2 vref 1e9 noisy=0
rheld3 xstorage.held3 vref 1e9 noisy=0
rheld4 xstorage.held4 vref 1e9 noisy=0
rheld5 xstorage.held5 vref 1e9 noisy=0
rheld6 xstorage.held6 vref 1e9 noisy=0
rheld7 xstorage.held7 vref 1e9 noisy=0
rheld8 xstorage.held8 vref 1e9 noisy=0

* storage load, slot 1 tracking and the bus held at vref_bus
* slot 1 opens for the last state, since between store k opening and store k+1 closing no cs loads out
vstore1 store1 0 {vdd}
vstore1_b store1_b 0 0
rheld1 xstorage.held1 vref 1e9 noisy=0
xstorage out bus vref_bus
+ store1 store1_b 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ vdda 0 vdda 0 satin_storage

* disabled column buffer on the bus, and the column
xbuffer bus column column 0 vdda vbp vdda 0 satin_buffer
ccolumn column 0 2p

* wire loads as estimated in satin_channel
cw_in inn 0 30f
cw_vref vref 0 50f
cw_vref_bus vref_bus 0 50f
cw_out out 0 40f
cw_bus bus 0 20f
cw_vbp vbp 0 50f

* ota replicas on copies of the operating point, because an extracted integrator renumbers its devices
vcopy_vdda copy_vdda 0 0
vcopy_vbp copy_vbp 0 0
vcopy_inn copy_inn 0 0
vcopy_ref copy_ref 0 0
vcopy_out copy_out 0 0
vcopy_tail copy_tail 0 0
vcopy_pd_out copy_pd_out 0 0
vcopy_pd_mir copy_pd_mir 0 0
vcopy_mir copy_mir 0 0
vcopy_vcp copy_vcp 0 0
vcopy_vcn copy_vcn 0 0
vcopy_ns_mir copy_ns_mir 0 0
vcopy_ns_out copy_ns_out 0 0
xreplica copy_vdda copy_vbp copy_inn copy_ref copy_out copy_tail copy_pd_out copy_pd_mir copy_mir copy_vcp copy_vcn copy_ns_mir copy_ns_out 0 satin_ota_replicas

* the floating slots stall newton without a shunt, and 10 tohm stays far below the bench paths
.options rshunt=1e13

.control
set num_threads=1
set pmos_devices = ( xp_tail xp_in xp_ref xp_cas_out xp_cas_mir xp_bias_cp xp_bias_cn )
set nmos_devices = ( xn_cas_mir xn_cas_out xn_mir xn_out xn_bias_cn )
let pm_list = 0*vector(3)
let ugf_list = 0*vector(3)
let gain_list = 0*vector(3)
let offset_list = 1e3+0*vector(3)
let margin_list = -1e3+0*vector(3)
let settle_list = 1e3+0*vector(3)
let measured = 0*vector(3)
let k = 0

* state 0 is reset closed, state 1 is integrating with reset open,
* state 2 is reset closed with every slot open
* fresh plots each time, so that a failed analysis leaves nothing stale behind
foreach state reset integrating reset_unloaded
  if k = 1
    alter vreset dc = 0
    alter vreset_b dc = $supply_level
  end
  if k = 2
    alter vreset dc = $supply_level
    alter vreset_b dc = 0
    alter vstore1 dc = 0
    alter vstore1_b dc = $supply_level
  end
  destroy all
  op
  if k = 0
    let supply = v(vdda_s)
    set supply_level = "$&supply"
  end

  * replicas onto this state's operating point
  foreach node vdda vbp inn ref out
    let level = v({$node})
    alter vcopy_{$node} dc = $&level
  end
  foreach node tail pd_out pd_mir mir vcp vcn ns_mir ns_out
    let level = v(xintegrator.{$node})
    alter vcopy_{$node} dc = $&level
  end
  destroy all
  op
  let offset_list[k] = 1e3*(v(out)-v(vref))
  let settle_list[k] = 1e3*(v(xbias.drive)-v(vref))
  let margin = 1e3
  foreach device $pmos_devices
    let headroom = 1e3*(@n.xreplica.{$device}.nsg13_hv_pmos[vds]-@n.xreplica.{$device}.nsg13_hv_pmos[vdss])
    if headroom < margin
      let margin = headroom
    end
  end
  foreach device $nmos_devices
    let headroom = 1e3*(@n.xreplica.{$device}.nsg13_hv_nmos[vds]-@n.xreplica.{$device}.nsg13_hv_nmos[vdss])
    if headroom < margin
      let margin = headroom
    end
  end
  let margin_list[k] = margin

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 50 0.1 10g
  set voltage_run = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 50 0.1 10g
  let tv = -{$voltage_run}.v(out)/{$voltage_run}.v(fb)
  let ti = -i(vprobe)/(i(vprobe)+1)
  let tloop = (tv*ti-1)/(tv+ti+2)
  let loop_db = db(tloop)
  let loop_deg = 180/pi*cph(tloop)
  let loop_gain = -1e3
  let crossing = -1
  let crossing_phase = 1e3
  meas ac loop_gain find loop_db at=1
  meas ac crossing when loop_db=0
  meas ac crossing_phase find loop_deg at=crossing
  if crossing > 0 and crossing_phase < 1e3 and loop_gain > -1e3
    let pm_list[k] = 180+crossing_phase
    let ugf_list[k] = 1e-6*crossing
    let gain_list[k] = loop_gain
    let measured[k] = 1
  end
  alter iprobe acmag = 0
  let k = k+1
end

* report each state, then the figure only if both loops and operating points are good
* a transient operating point that ngspice falls back to leaves the vref filter unsettled, so drive must equal vref
let pass_op = 1
let k = 0
foreach state reset integrating reset_unloaded
  let offset = offset_list[k]
  let margin = margin_list[k]
  let settle = settle_list[k]
  echo {$state}_op_out_minus_vref_mv = $&offset
  echo {$state}_op_min_vds_minus_vdsat_mv = $&margin
  echo {$state}_op_filter_drive_minus_vref_mv = $&settle
  if abs(offset) < 10 and margin > 0 and abs(settle) < 1
    echo {$state}_op_check = pass
  else
    echo {$state}_op_check = fail
    let pass_op = 0
  end
  if measured[k] > 0
    let pm = pm_list[k]
    let ugf = ugf_list[k]
    let gain = gain_list[k]
    echo {$state}_phase_margin_deg = $&pm
    echo {$state}_ugf_mhz = $&ugf
    echo {$state}_dc_gain_db = $&gain
  else
    echo {$state}_loop_measure = fail
  end
  let k = k+1
end
if pass_op > 0 and measured[0] > 0 and measured[1] > 0 and measured[2] > 0
  let phase_margin = vecmin(pm_list)
  echo "phase_margin_deg = $&phase_margin"
end
.endc
.end
