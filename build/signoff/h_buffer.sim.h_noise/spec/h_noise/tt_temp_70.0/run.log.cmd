cd /work/main/build/signoff/h_buffer.sim.h_noise/spec/h_noise/tt_temp_70.0 && stdbuf -oL ngspice -b /work/main/build/signoff/h_buffer.sim.h_noise/spec/h_noise/tt_temp_70.0/run.sp
