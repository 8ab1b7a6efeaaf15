wrdata format of transient, ac and noise vectors
Vsupply vdd 0 1.8
Vin a 0 sin(0 0.1 10e6) ac 1
R1 vdd b 1k
R2 b a 1k
C1 b 0 10p
R3 b 0 2k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 5n
wrdata wrdata_tran.txt v(a) v(b) i(vsupply)
ac dec 1 1e6 1e8
wrdata wrdata_ac.txt v(b) v(a)
noise v(b) Vin dec 1 1e6 1e8
wrdata wrdata_noise.txt noise1.onoise_spectrum noise1.inoise_spectrum
noise v(b) Vin lin 1 1e6 1e6
wrdata wrdata_append.txt onoise_spectrum inoise_spectrum
set appendwrite
noise v(b) Vin lin 1 1e8 1e8
wrdata wrdata_append.txt onoise_spectrum inoise_spectrum
.endc
.end
