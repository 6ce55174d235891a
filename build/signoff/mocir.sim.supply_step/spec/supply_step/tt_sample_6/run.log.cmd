cd /work/main/build/signoff/mocir.sim.supply_step/spec/supply_step/tt_sample_6 && stdbuf -oL ngspice -b /work/main/build/signoff/mocir.sim.supply_step/spec/supply_step/tt_sample_6/run.sp
