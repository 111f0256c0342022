cd /work/main/build/h_buffer/final/spec/buffer_settle/fs_hot && stdbuf -oL ngspice -b /work/main/build/h_buffer/final/spec/buffer_settle/fs_hot/run.sp
