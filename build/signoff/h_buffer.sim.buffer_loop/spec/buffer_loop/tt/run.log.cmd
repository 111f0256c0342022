cd /work/main/build/signoff/h_buffer.sim.buffer_loop/spec/buffer_loop/tt && stdbuf -oL ngspice -b /work/main/build/signoff/h_buffer.sim.buffer_loop/spec/buffer_loop/tt/run.sp
