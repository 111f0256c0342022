satin-frame model record: one exposure of eight 2 us frames of 0, 0.2 ... 1.4 pC, read back at once, on transistors
* the model command puts the kit header, the block netlists, the bench models and the channel ahead of this deck

* rails through 1 ohm
vdda_source vdda_s 0 {vdd}
rdda vdda_s vdda 1
vddl_source vddl_s 0 {vddl}
rddl vddl_s vddl 1

* channel, detector, iref and column
xchannel in out iref vdda 0 vddl
+ sleep kick reset store1 store2 store3 store4 store5 store6 store7 store8
+ read1 read2 read3 read4 read5 read6 read7 read8 bus_reset output_enable satin_channel
xdetector in 0 satin_detector
xiref iref irail satin_iref_source
ccolumn out 0 2p

* sequencer controls recorded from the RTL, and the signal current that flows through each frame
.include controls.spice
.include signal.spice

* held nodes start at a full-scale level, so that precharge is exercised
.ic v(xchannel.xstorage.held1)=0.75 v(xchannel.xstorage.held2)=0.75 v(xchannel.xstorage.held3)=0.75
+ v(xchannel.xstorage.held4)=0.75 v(xchannel.xstorage.held5)=0.75 v(xchannel.xstorage.held6)=0.75
+ v(xchannel.xstorage.held7)=0.75 v(xchannel.xstorage.held8)=0.75

* trtol 50 and reltol 1e-4 with steps of up to 50 ns, as in ramp: the truncation-error bound alone is
* loosened, and at reltol 1e-3 ramp stopped at ss_cold in 50 ns steps across the buffer's slew
.options method=gear rshunt=1e12 xtrtol=7 trtol=50 reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out sample xchannel.integrator_out xchannel.bus xchannel.vref xchannel.vref_bus
+ xchannel.xstorage.held1 xchannel.xstorage.held2 xchannel.xstorage.held3 xchannel.xstorage.held4
+ xchannel.xstorage.held5 xchannel.xstorage.held6 xchannel.xstorage.held7 xchannel.xstorage.held8
tran 1n {stop_time} 0 50n
wrdata record.txt v(out) v(sample) v(xchannel.integrator_out) v(xchannel.bus) v(xchannel.vref)
+ v(xchannel.vref_bus) v(xchannel.xstorage.held1) v(xchannel.xstorage.held2) v(xchannel.xstorage.held3)
+ v(xchannel.xstorage.held4) v(xchannel.xstorage.held5) v(xchannel.xstorage.held6)
+ v(xchannel.xstorage.held7) v(xchannel.xstorage.held8)
.endc
.end
