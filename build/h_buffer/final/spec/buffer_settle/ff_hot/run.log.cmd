cd /work/main/build/h_buffer/final/spec/buffer_settle/ff_hot && stdbuf -oL ngspice -b /work/main/build/h_buffer/final/spec/buffer_settle/ff_hot/run.sp
