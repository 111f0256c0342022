cd /work/main/build/signoff/h_bias.sim.h_bias_op/spec/h_bias_op/tt && stdbuf -oL ngspice -b /work/main/build/signoff/h_bias.sim.h_bias_op/spec/h_bias_op/tt/run.sp
