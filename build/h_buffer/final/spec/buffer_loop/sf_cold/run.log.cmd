cd /work/main/build/h_buffer/final/spec/buffer_loop/sf_cold && stdbuf -oL ngspice -b /work/main/build/h_buffer/final/spec/buffer_loop/sf_cold/run.sp
