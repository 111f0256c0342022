cd /work/main/build/h_buffer/final/spec/level_shifter/ss_cold && stdbuf -oL ngspice -b /work/main/build/h_buffer/final/spec/level_shifter/ss_cold/run.sp
