cd /work/main/build/h_buffer/final/spec/level_shifter/tt && stdbuf -oL ngspice -b /work/main/build/h_buffer/final/spec/level_shifter/tt/run.sp
