cd /work/main/build/signoff/h_buffer.sim.level_shifter/spec/level_shifter/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/h_buffer.sim.level_shifter/spec/level_shifter/ss_cold/run.sp
