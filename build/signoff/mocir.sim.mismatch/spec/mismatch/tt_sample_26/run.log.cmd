cd /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_26 && stdbuf -oL ngspice -b /work/main/build/signoff/mocir.sim.mismatch/spec/mismatch/tt_sample_26/run.sp
