cd /work/main/build/signoff/h_buffer.sim.level_shifter/spec/level_shifter/fs_hot && stdbuf -oL ngspice -b /work/main/build/signoff/h_buffer.sim.level_shifter/spec/level_shifter/fs_hot/run.sp
