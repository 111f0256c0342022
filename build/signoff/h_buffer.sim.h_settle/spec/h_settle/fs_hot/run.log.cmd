cd /work/main/build/signoff/h_buffer.sim.h_settle/spec/h_settle/fs_hot && stdbuf -oL ngspice -b /work/main/build/signoff/h_buffer.sim.h_settle/spec/h_settle/fs_hot/run.sp
