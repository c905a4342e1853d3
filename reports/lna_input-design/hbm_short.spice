* hbm_short: the benches' HBM source (100 pF at 1 kV, switch, 1 pF stray, 1.5 kOhm, 7.5 uH, 10 pF stray) into a short
Chbm a 0 100p
S1 a b ctl 0 sw1
.model sw1 sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
Vctl ctl 0 pwl(0 0 0.1n 1)
Cs b 0 1p
R1 b c 1500
L1 c pin 7.5u
Ct pin 0 10p
Vshort pin 0 0
.ic v(a)=1000
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.1n 1u 0 0.1n uic
meas tran ipk max i(vshort)
meas tran tpk when i(vshort)=ipk
.endc
.end
