cd /work/main/build/h_buffer/final70/spec/buffer_loop/ff_hot_temp_70.0 && stdbuf -oL ngspice -b /work/main/build/h_buffer/final70/spec/buffer_loop/ff_hot_temp_70.0/run.sp
