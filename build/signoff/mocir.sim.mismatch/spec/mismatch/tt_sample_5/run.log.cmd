cd /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_5 && stdbuf -oL ngspice -b /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_5/run.sp
