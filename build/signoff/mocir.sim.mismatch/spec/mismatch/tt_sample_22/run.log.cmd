cd /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_22 && stdbuf -oL ngspice -b /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_22/run.sp
