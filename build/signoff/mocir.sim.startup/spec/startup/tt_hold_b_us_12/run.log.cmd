cd /work/main/build/signoff/mocir.sim.startup/spec/startup/tt_hold_b_us_12 && stdbuf -oL ngspice -b /work/main/build/signoff/mocir.sim.startup/spec/startup/tt_hold_b_us_12/run.sp
