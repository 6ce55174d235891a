cd /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_21 && stdbuf -oL ngspice -b /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_21/run.sp
