cd /work/main/build/h_buffer/final/spec/buffer_settle/tt && stdbuf -oL ngspice -b /work/main/build/h_buffer/final/spec/buffer_settle/tt/run.sp
