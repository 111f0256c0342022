cd /work/main/build/h_buffer/final/spec/level_shifter/sf_cold && stdbuf -oL ngspice -b /work/main/build/h_buffer/final/spec/level_shifter/sf_cold/run.sp
