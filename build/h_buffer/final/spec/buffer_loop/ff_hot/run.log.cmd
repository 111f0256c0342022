cd /work/main/build/h_buffer/final/spec/buffer_loop/ff_hot && stdbuf -oL ngspice -b /work/main/build/h_buffer/final/spec/buffer_loop/ff_hot/run.sp
