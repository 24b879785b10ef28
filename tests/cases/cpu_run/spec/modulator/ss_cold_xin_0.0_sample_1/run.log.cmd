cd build/signoff/kpath/spec/modulator/ss_cold_xin_0.0_sample_1 && stdbuf -oL ngspice -b run.sp
