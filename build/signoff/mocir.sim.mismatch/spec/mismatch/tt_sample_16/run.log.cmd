cd /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_16 && stdbuf -oL ngspice -b /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_16/run.sp
