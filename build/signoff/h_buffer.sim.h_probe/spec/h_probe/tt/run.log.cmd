cd /work/main/build/signoff/h_buffer.sim.h_probe/spec/h_probe/tt && stdbuf -oL ngspice -b /work/main/build/signoff/h_buffer.sim.h_probe/spec/h_probe/tt/run.sp
