cd /work/main/build/h_buffer/final/spec/buffer_settle/sf_cold && stdbuf -oL ngspice -b /work/main/build/h_buffer/final/spec/buffer_settle/sf_cold/run.sp
