cd /work/main/build/h_buffer/final/spec/buffer_settle/ss_cold && stdbuf -oL ngspice -b /work/main/build/h_buffer/final/spec/buffer_settle/ss_cold/run.sp
