.subckt satin_buffer in out fb output_enable output_enable_b vbp vdda vssa

* 10 ua tail, so the output slews from a full-scale read back to vref within the bus reset
* the enable switches sit on the drains, so that enabling leaves the shared vbp undisturbed
xmp_tail tail_source vbp vdda vdda sg13_hv_pmos w=10u l=2u
xmp_enable_tail tail output_enable_b tail_source vdda sg13_hv_pmos w=4u l=0.4u

* input pair in its own well, narrow so that its gate charge, which the floating bus shares
* when a read closes, stays small, and so that the doubled tail keeps the ugf near 5 mhz
xmp_in1 mirror fb tail tail sg13_hv_pmos w=10u l=1u
xmp_in2 stage1 in tail tail sg13_hv_pmos w=10u l=1u

* mirror load, long l keeps its gm and noise low
xmn_mirror1 mirror mirror vssa vssa sg13_hv_nmos w=2u l=3u
xmn_mirror2 stage1 mirror vssa vssa sg13_hv_nmos w=2u l=3u

* second stage, short l keeps its gate load and the output pole low and high
xmn_out out stage1 vssa vssa sg13_hv_nmos w=20u l=1u ng=4
* 25 ua source, 2.5x the bias diode
xmp_load load_source vbp vdda vdda sg13_hv_pmos w=25u l=2u ng=5
xmp_enable_load out output_enable_b load_source vdda sg13_hv_pmos w=10u l=0.4u ng=2

* miller compensation, 1.35 pF
xr_zero stage1 zero vssa rppd w=1u l=10u
xc_miller zero out cap_cmim w=30u l=30u

* off state, every internal node pulled low so the pair and second stage stay off
xmn_tail_off tail output_enable_b vssa vssa sg13_hv_nmos w=1u l=0.5u
xmn_mirror_off mirror output_enable_b vssa vssa sg13_hv_nmos w=1u l=0.5u
xmn_stage1_off stage1 output_enable_b vssa vssa sg13_hv_nmos w=1u l=0.5u
.ends
