* stripe_dc_tt: one diodevdd_2kv and one diodevss_2kv stripe of the kit's ESD models, forced current 0..0.25 A, T=27 C
.lib cornerDIO.lib dio_tt
.temp 27
* up-stripe (PS): current forced into PAD, out through the stripe into VDD (0 V); VSS 0 V
XU VDDU PADU 0 diodevdd_2kv
VDU VDDU 0 0
IU 0 PADU dc 0
* down-stripe (NS): current drawn out of PAD, in from VSS (0 V) through the stripe; VDD 0 V
XD 0 PADD VSSD diodevss_2kv
VSD VSSD 0 0
ID PADD 0 dc 0
.control
set num_threads=1
dc IU 0 0.25 0.001 ID 0 0.25 0.25
meas dc up_0p100 find v(padu) at=0.1
meas dc up_0p150 find v(padu) at=0.15
meas dc up_0p200 find v(padu) at=0.2
meas dc up_0p250 find v(padu) at=0.25
dc ID 0 0.25 0.001
meas dc dn_0p100 find v(padd) at=0.1
meas dc dn_0p150 find v(padd) at=0.15
meas dc dn_0p200 find v(padd) at=0.2
meas dc dn_0p250 find v(padd) at=0.25
.endc
.end
