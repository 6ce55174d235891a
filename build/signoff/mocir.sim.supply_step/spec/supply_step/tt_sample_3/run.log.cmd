cd /work/main/build/signoff/mocir.sim.supply_step/spec/supply_step/tt_sample_3 && stdbuf -oL ngspice -b /work/main/build/signoff/mocir.sim.supply_step/spec/supply_step/tt_sample_3/run.sp
