cd /work/main/build/signoff/h_bias.sim.h_op_sleep/spec/h_op_sleep/tt && stdbuf -oL ngspice -b /work/main/build/signoff/h_bias.sim.h_op_sleep/spec/h_op_sleep/tt/run.sp
