cd /work/main/build/signoff/h_buffer.sim.level_shifter/spec/level_shifter/tt && stdbuf -oL ngspice -b /work/main/build/signoff/h_buffer.sim.level_shifter/spec/level_shifter/tt/run.sp
