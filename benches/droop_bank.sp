satin-frame droop_bank: the drawn storage bank alone, eight levels written, held 100 us, read back
.include ../cells/satin_storage.spice
.include ../cells/satin_buffer.spice

* rail through 1 ohm
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda 1

* vref through 1 kohm
vref_source vref_s 0 1.5
rref vref_s vref 1k

* integrator output through 3 kohm: 1.5 V asleep, a staircase of eight levels from 1 us, back to 1.5 V at 5 us
vin_source in_s 0 pwl(0 1.5 1u 1.5 1.001u 1.5 1.5u 1.5 1.501u 1.39 2u 1.39 2.001u 1.28
+ 2.5u 1.28 2.501u 1.17 3u 1.17 3.001u 1.06 3.5u 1.06 3.501u 0.95 4u 0.95 4.001u 0.84
+ 4.5u 0.84 4.501u 0.73 5u 0.73 5.001u 1.5)
rin in_s in 3k

* a switch control and its complement, 1 ns edges through 1 kohm, as from a level shifter
.subckt bench_switch_drive on on_b t_on=1 t_off=2
von on_s 0 pwl(0 0 {t_on} 0 {t_on + 1n} {vdd} {t_off} {vdd} {t_off + 1n} 0)
ron on_s on 1k
von_b on_b_s 0 pwl(0 {vdd} {t_on} {vdd} {t_on + 1n} 0 {t_off} 0 {t_off + 1n} {vdd})
ron_b on_b_s on_b 1k
.ends

* store k from 50 ns after its level to 400 ns
xstore1 store1 store1_b bench_switch_drive t_on=1.05u t_off=1.4u
xstore2 store2 store2_b bench_switch_drive t_on=1.55u t_off=1.9u
xstore3 store3 store3_b bench_switch_drive t_on=2.05u t_off=2.4u
xstore4 store4 store4_b bench_switch_drive t_on=2.55u t_off=2.9u
xstore5 store5 store5_b bench_switch_drive t_on=3.05u t_off=3.4u
xstore6 store6 store6_b bench_switch_drive t_on=3.55u t_off=3.9u
xstore7 store7 store7_b bench_switch_drive t_on=4.05u t_off=4.4u
xstore8 store8 store8_b bench_switch_drive t_on=4.55u t_off=4.9u

* readout after the hold: buffer on at 106 us, read k 20 ns after the bus reset opens at 106.4 + 0.8 (k - 1) us
xoutput_enable output_enable output_enable_b bench_switch_drive t_on=106u t_off=1
xread1 read1 read1_b bench_switch_drive t_on=106.42u t_off=106.82u
xread2 read2 read2_b bench_switch_drive t_on=107.22u t_off=107.62u
xread3 read3 read3_b bench_switch_drive t_on=108.02u t_off=108.42u
xread4 read4 read4_b bench_switch_drive t_on=108.82u t_off=109.22u
xread5 read5 read5_b bench_switch_drive t_on=109.62u t_off=110.02u
xread6 read6 read6_b bench_switch_drive t_on=110.42u t_off=110.82u
xread7 read7 read7_b bench_switch_drive t_on=111.22u t_off=111.62u
xread8 read8 read8_b bench_switch_drive t_on=112.02u t_off=112.42u

* bus reset closed except during each read, as asleep in the channel
vbus_reset_source bus_reset_s 0 pwl(0 {vdd} 106.4u {vdd} 106.401u 0 106.84u 0 106.841u {vdd}
+ 107.2u {vdd} 107.201u 0 107.64u 0 107.641u {vdd} 108u {vdd} 108.001u 0 108.44u 0 108.441u {vdd}
+ 108.8u {vdd} 108.801u 0 109.24u 0 109.241u {vdd} 109.6u {vdd} 109.601u 0 110.04u 0 110.041u {vdd}
+ 110.4u {vdd} 110.401u 0 110.84u 0 110.841u {vdd} 111.2u {vdd} 111.201u 0 111.64u 0 111.641u {vdd}
+ 112u {vdd} 112.001u 0 112.44u 0 112.441u {vdd})
rbus_reset bus_reset_s bus_reset 1k
vbus_reset_b_source bus_reset_b_s 0 pwl(0 0 106.4u 0 106.401u {vdd} 106.84u {vdd} 106.841u 0
+ 107.2u 0 107.201u {vdd} 107.64u {vdd} 107.641u 0 108u 0 108.001u {vdd} 108.44u {vdd} 108.441u 0
+ 108.8u 0 108.801u {vdd} 109.24u {vdd} 109.241u 0 109.6u 0 109.601u {vdd} 110.04u {vdd} 110.041u 0
+ 110.4u 0 110.401u {vdd} 110.84u {vdd} 110.841u 0 111.2u 0 111.201u {vdd} 111.64u {vdd} 111.641u 0
+ 112u 0 112.001u {vdd} 112.44u {vdd} 112.441u 0)
rbus_reset_b bus_reset_b_s bus_reset_b 1k

xbank in bus vref
+ store1 store1_b store2 store2_b store3 store3_b store4 store4_b
+ store5 store5_b store6 store6_b store7 store7_b store8 store8_b
+ read1 read1_b read2 read2_b read3 read3_b read4 read4_b
+ read5 read5_b read6 read6_b read7 read7_b read8 read8_b
+ bus_reset bus_reset_b vdda 0
+ satin_storage

* bus load of the channel: the column buffer on a bench bias, its 2 pF column, and the bus wire between blocks
xbias vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u
ibias vbp 0 10u
xbuffer bus out out output_enable output_enable_b vbp vdda 0 satin_buffer
ccolumn out 0 2p
cw_bus bus 0 20f

* held nodes start at a full-scale level, so that the first write is a full swing; the column starts at 0 V
.ic v(xbank.held1)=0.75 v(xbank.held2)=0.75 v(xbank.held3)=0.75 v(xbank.held4)=0.75
+ v(xbank.held5)=0.75 v(xbank.held6)=0.75 v(xbank.held7)=0.75 v(xbank.held8)=0.75 v(out)=0

* trtol 200 loosens the truncation-error bound alone, because at the default of 7 every control edge
* took 200 to 700 time points; reltol still bounds each point's solution
.options method=gear trtol=200 abstol=1e-11 reltol=1e-5
.control
set num_threads=1
save xbank.held1 xbank.held2 xbank.held3 xbank.held4 xbank.held5 xbank.held6 xbank.held7 xbank.held8
+ bus out
tran 1n 112.6u 0 50n

let ok = 1
let time_end = time[length(time) - 1]
if time_end < 112.59u
  echo "droop_bank: the transient stopped at $&time_end s"
  let ok = 0
end

* each held node 1.1 us after the last store opens and 100 us later, then its read onto the bus
let drift = vector(8)
let k = 0
while k < 8
  let slot = k + 1
  let read_at = 106.81u + 0.8u * k
  let held_start = -100
  let held_stop = -100
  let bus_read = -100
  let column_read = -100
  meas tran held_start find v(xbank.held$&slot) at=6u
  meas tran held_stop find v(xbank.held$&slot) at=106u
  meas tran bus_read find v(bus) at=$&read_at
  meas tran column_read find v(out) at=$&read_at
  if held_start < -99 or held_stop < -99 or bus_read < -99 or column_read < -99
    let ok = 0
  else
    let drift[k] = 1e6 * (held_stop - held_start)
    let held_mv = 1000 * held_start
    let drift_uv = drift[k]
    let bus_mv = 1000 * bus_read
    let column_mv = 1000 * column_read
    echo "slot $&slot: held $&held_mv mV, drift $&drift_uv uV, read $&bus_mv mV on the bus, $&column_mv mV on the column"
  end
  let k = k + 1
end

if ok > 0
  let droop_uv = vecmax(abs(drift))
  echo "droop_uv = $&droop_uv"
else
  echo "droop_bank: a measure failed, no figure"
end
.endc
.end
