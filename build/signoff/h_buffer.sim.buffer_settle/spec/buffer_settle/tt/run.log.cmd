cd /work/main/build/signoff/h_buffer.sim.buffer_settle/spec/buffer_settle/tt && stdbuf -oL ngspice -b /work/main/build/signoff/h_buffer.sim.buffer_settle/spec/buffer_settle/tt/run.sp
