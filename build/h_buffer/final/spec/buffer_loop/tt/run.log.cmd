cd /work/main/build/h_buffer/final/spec/buffer_loop/tt && stdbuf -oL ngspice -b /work/main/build/h_buffer/final/spec/buffer_loop/tt/run.sp
