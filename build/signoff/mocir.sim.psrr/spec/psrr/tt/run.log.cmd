cd /work/main/build/signoff/mocir.sim.psrr/spec/psrr/tt && stdbuf -oL ngspice -b /work/main/build/signoff/mocir.sim.psrr/spec/psrr/tt/run.sp
