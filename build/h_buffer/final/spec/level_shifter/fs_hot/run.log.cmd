cd /work/main/build/h_buffer/final/spec/level_shifter/fs_hot && stdbuf -oL ngspice -b /work/main/build/h_buffer/final/spec/level_shifter/fs_hot/run.sp
