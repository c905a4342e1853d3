* stripe_ac05_slow: PAD-node C of one diodevdd_2kv stripe at 0.5 V reverse (VDD 0.5 V, PAD 0 V), T=125 C, 2.44 GHz
.lib cornerDIO.lib dio_tt
.temp 125
VDD vdd 0 0.5
XU vdd padu 0 diodevdd_2kv
VPU padu 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 2.44G 2.44G
let cu = -imag(i(vpu))/(2*3.14159265358979*2.44e9)
print cu
.endc
.end
