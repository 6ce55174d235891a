cd /work/main/build/signoff/mocir.sim.stability/spec/stability/tt && stdbuf -oL ngspice -b /work/main/build/signoff/mocir.sim.stability/spec/stability/tt/run.sp
