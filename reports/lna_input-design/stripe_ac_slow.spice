* stripe_ac_slow: PAD-node C of one diodevdd_2kv and one diodevss_2kv stripe in operation, VDD 1.08 V, PAD 0.5 V, VSS 0, T=125 C, 2.44 GHz
.lib cornerDIO.lib dio_tt
.temp 125
VDD vdd 0 1.08
XU vdd padu 0 diodevdd_2kv
VPU padu 0 dc 0.5 ac 1
XD vdd padd 0 diodevss_2kv
VPD padd 0 dc 0.5 ac 1
.control
set num_threads=1
ac lin 1 2.44G 2.44G
let cu = -imag(i(vpu))/(2*3.14159265358979*2.44e9)
let cd = -imag(i(vpd))/(2*3.14159265358979*2.44e9)
print cu cd
.endc
.end
