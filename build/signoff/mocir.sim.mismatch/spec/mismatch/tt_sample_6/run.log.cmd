cd /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_6 && stdbuf -oL ngspice -b /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_6/run.sp
