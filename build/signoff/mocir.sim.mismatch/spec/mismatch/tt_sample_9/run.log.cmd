cd /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_9 && stdbuf -oL ngspice -b /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_9/run.sp
