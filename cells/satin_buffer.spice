.subckt satin_buffer in out fb output_enable output_enable_b vbp vdda vssa

* bias line of its own, 2.5 uA mirrored from vbp, so that the charge moved by the enable switches
* stays off vbp and out of the integrator tail and the reference followers
xmp_copy ncopy vbp vdda vdda sg13_hv_pmos w=5u l=4u
xmn_copy ncopy ncopy vssa vssa sg13_hv_nmos w=5u l=8u
xmn_copy_out bias ncopy vssa vssa sg13_hv_nmos w=5u l=8u
xmp_diode bias bias vdda vdda sg13_hv_pmos w=2.5u l=2u
xc_bias bias vdda cap_cmim w=26u l=26u
* 1 Mohm tie to vbp, so that bias is defined asleep, when the copy carries no current;
* without it the asleep operating point did not converge at fs_hot
xr_tie bias vbp vssa rhigh w=0.5u l=340u

* tail, 12 ua
* the current sources on bias are short so that little gate charge moves on bias when their drains are switched
xmp_tail tail_source bias vdda vdda sg13_hv_pmos w=5.5u l=1u
xmp_enable_tail tail output_enable_b tail_source vdda sg13_hv_pmos w=4u l=0.4u

* input pair in its own well, about 80 us
* small gate area, because the bus gate charge that moves while the output slews after enable
* must have returned before the bus reset opens
xmp_in1 mirror fb tail tail sg13_hv_pmos w=12u l=0.5u ng=4
xmp_in2 stage1 in tail tail sg13_hv_pmos w=12u l=0.5u ng=4

* mirror load, long l keeps its gm well below the pair's, and its gate near the level of stage1
xmn_mirror1 mirror mirror vssa vssa sg13_hv_nmos w=8u l=3u
xmn_mirror2 stage1 mirror vssa vssa sg13_hv_nmos w=8u l=3u

* second stage, wide so that its gm of 0.4 ms keeps the load's share of the column noise low
xmn_out out stage1 vssa vssa sg13_hv_nmos w=48u l=1u ng=12
* 27 ua source, the column and the miller capacitor rise at about 6 v/us
xmp_load load_source bias vdda vdda sg13_hv_pmos w=12u l=1u ng=2
xmp_enable_load out output_enable_b load_source vdda sg13_hv_pmos w=10u l=0.4u ng=2

* miller compensation, 2.4 pf for 5 mhz
* the nulling resistor stays below 1/gm of the output device, because its noise reaches the column directly
xr_zero stage1 zero vssa rppd w=1u l=5u
xc_miller zero out cap_cmim w=40u l=40u

* off state, every internal node pulled low so the pair and second stage stay off
xmn_tail_off tail output_enable_b vssa vssa sg13_hv_nmos w=1u l=0.5u
xmn_mirror_off mirror output_enable_b vssa vssa sg13_hv_nmos w=1u l=0.5u
xmn_stage1_off stage1 output_enable_b vssa vssa sg13_hv_nmos w=1u l=0.5u
.ends
