* run at ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 70
.param vdd=3.6
.param vddl=1.32
.include cells.spice
vsupply supply 0 {vdd}
rsupply supply vdda_source 1
vmeter vdda_source vdda 0
vlogic logic 0 {vddl}
rlogic logic vddl 1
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
.param vdd=3.6
.param vddl=1.32
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
