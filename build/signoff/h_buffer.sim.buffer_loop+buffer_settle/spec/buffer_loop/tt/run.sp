* run at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 27
.param vdd=3.3
.param vddl=1.2
.include cells.spice
vsupply supply 0 {vdd}
rsupply supply vdda 1
xbias vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u
ibias vbp 0 10u
voe output_enable 0 {vdd}
voeb output_enable_b 0 0
vin in 0 dc 1.5 ac 0
xdut in out fb output_enable output_enable_b vbp vdda 0 satin_buffer
vprobe out fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0
ccolumn out 0 2p
.control
set num_threads=1
let pm_list = vector(2)
let ugf_list = vector(2)
let gain_list = vector(2)
let offset_list = vector(2)
let margin_list = vector(2)
let k = 0
set failed = 0
foreach level 1.5 0.64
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
let dc_db = -1e3
let ugf = -1
meas ac dc_db find loop_db at=100
meas ac ugf when loop_db=0
if ugf > 0
meas ac phase_at_ugf find loop_deg at=ugf
let pm_list[k] = 180+phase_at_ugf
let ugf_list[k] = ugf
let gain_list[k] = dc_db
else
set failed = 1
end
let k = k+1
end
alter vin dc = 1.5
alter vin acmag = 1
noise v(out) vin dec 20 1k 10g
let noise_uv = 1e6*onoise_total
let worst_offset = offset_list[0]
if abs(offset_list[1]) > abs(worst_offset)
let worst_offset = offset_list[1]
end
let worst_margin = vecmin(margin_list)
echo "operating point: out - in $&offset_list mV, min vds - vdsat $&margin_list mV"
echo "phase margin $&pm_list deg at ugf $&ugf_list Hz, dc gain $&gain_list dB"
if $failed = 0
echo "op_out_minus_in_mv = $&worst_offset"
echo "op_min_vds_minus_vdsat_mv = $&worst_margin"
echo "output_noise_uv = $&noise_uv"
if abs(worst_offset) < 10 and worst_margin > 0
let pm = vecmin(pm_list)
let ugf_mhz = 1e-6*vecmin(ugf_list)
let gain = vecmin(gain_list)
echo "phase_margin_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&gain"
end
end
.endc
.param vdd=3.3
.param vddl=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
