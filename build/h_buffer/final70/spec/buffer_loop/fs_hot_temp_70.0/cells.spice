* The cells of bench buffer_loop
* satin_buffer
.subckt satin_buffer in out fb output_enable output_enable_b vbp vdda vssa
xmp_pass bias output_enable_b vbp vdda sg13_hv_pmos w=2u l=0.5u
xmp_off bias output_enable vdda vdda sg13_hv_pmos w=2u l=0.5u
xmp_tail tail bias vdda vdda sg13_hv_pmos w=5u l=2u
xmp_in1 mirror fb tail tail sg13_hv_pmos w=40u l=1u
xmp_in2 stage1 in tail tail sg13_hv_pmos w=40u l=1u
xmn_mirror1 mirror mirror vssa vssa sg13_hv_nmos w=2u l=3u
xmn_mirror2 stage1 mirror vssa vssa sg13_hv_nmos w=2u l=3u
xmn_out out stage1 vssa vssa sg13_hv_nmos w=20u l=1u ng=4
xmp_load out bias vdda vdda sg13_hv_pmos w=25u l=2u ng=5
xr_zero stage1 zero vssa rppd w=1u l=10u
xc_miller zero out cap_cmim w=30u l=30u
xmn_tail_off tail output_enable_b vssa vssa sg13_hv_nmos w=1u l=0.5u
xmn_mirror_off mirror output_enable_b vssa vssa sg13_hv_nmos w=1u l=0.5u
xmn_stage1_off stage1 output_enable_b vssa vssa sg13_hv_nmos w=1u l=0.5u
.ends satin_buffer
