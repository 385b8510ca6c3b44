cd /work/main/build/signoff/cfd.sim.shaper/spec/shaper/tt && stdbuf -oL ngspice -b /work/main/build/signoff/cfd.sim.shaper/spec/shaper/tt/run.sp
