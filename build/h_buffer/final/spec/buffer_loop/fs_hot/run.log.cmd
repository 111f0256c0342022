cd /work/main/build/h_buffer/final/spec/buffer_loop/fs_hot && stdbuf -oL ngspice -b /work/main/build/h_buffer/final/spec/buffer_loop/fs_hot/run.sp
