cd /work/main/build/signoff/h_buffer.sim.buffer_loop/spec/buffer_loop/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/h_buffer.sim.buffer_loop/spec/buffer_loop/ss_cold/run.sp
