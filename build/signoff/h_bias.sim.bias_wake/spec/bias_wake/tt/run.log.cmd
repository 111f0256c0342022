cd /work/main/build/signoff/h_bias.sim.bias_wake/spec/bias_wake/tt && stdbuf -oL ngspice -b /work/main/build/signoff/h_bias.sim.bias_wake/spec/bias_wake/tt/run.sp
