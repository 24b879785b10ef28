cd build/signoff/kpath/spec/integrator1_dc/tt && stdbuf -oL ngspice -b run.sp
