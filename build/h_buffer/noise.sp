buffer noise breakdown
.include ../../cells/satin_buffer.spice
vsupply vdda 0 {vdd}
xbias vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u
ibias vbp 0 10u
voe output_enable 0 {vdd}
voeb output_enable_b 0 0
vin in 0 dc 1.5 ac 1
xdut in out out output_enable output_enable_b vbp vdda 0 satin_buffer
ccolumn out 0 2p
.control
set num_threads=1
noise v(out) vin dec 20 1k 10g 1
print onoise_total
print all
.endc
.end
