cd /work/main/build/signoff/h_buffer.sim.level_shifter/spec/level_shifter/sf_cold && stdbuf -oL ngspice -b /work/main/build/signoff/h_buffer.sim.level_shifter/spec/level_shifter/sf_cold/run.sp
