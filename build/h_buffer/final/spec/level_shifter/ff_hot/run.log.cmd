cd /work/main/build/h_buffer/final/spec/level_shifter/ff_hot && stdbuf -oL ngspice -b /work/main/build/h_buffer/final/spec/level_shifter/ff_hot/run.sp
