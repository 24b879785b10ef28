cd build/signoff/kpath/spec/modulator/tt_xin_0.0 && stdbuf -oL ngspice -b run.sp
