cd /work/main/build/signoff/mocir.sim.tc/spec/tc/tt && stdbuf -oL ngspice -b /work/main/build/signoff/mocir.sim.tc/spec/tc/tt/run.sp
