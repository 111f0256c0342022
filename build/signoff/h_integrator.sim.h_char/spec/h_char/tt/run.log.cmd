cd /work/main/build/signoff/h_integrator.sim.h_char/spec/h_char/tt && stdbuf -oL ngspice -b /work/main/build/signoff/h_integrator.sim.h_char/spec/h_char/tt/run.sp
