cd /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_7 && stdbuf -oL ngspice -b /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_7/run.sp
