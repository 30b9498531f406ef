* OTA slew with capacitive feedback and the sampling-capacitor load

vdd VDDA 0 {vdd}
* The bench reads the cascodes' drain current, which the extracted core renumbers,
* so it builds the core from the listed OTA, CMFB and bias schematics.
.subckt core_probed INP INN OUTP OUTN VCMO VCMI VDDA VSS
xota INP INN OUTP OUTN CMC IBP1 IBP2 IBN1 IBN2 VDDA VSS ota
xcmfb OUTP OUTN VCMR CMC IBN1 IBP2 VDDA VSS cmfb
xbias IBP1 IBP2 IBN1 IBN2 VCMR VCMO VCMI VDDA VSS bias
.ends
x1 SUMP SUMN OUTP OUTN VCMO VCMI VDDA 0 core_probed

* feedback and input capacitors
cfbp OUTP SUMN 1.7p
cfbn OUTN SUMP 1.7p
csp SRCP SUMP 1.25p
csn SRCN SUMN 1.25p
ck2p SUMP 0 0.31p
ck2n SUMN 0 0.31p
ck6p SUMP 0 0.33p
ck6n SUMN 0 0.33p

* bench resistors hold the summing-node DC at VCMI
rsp SUMP VCMI 1G
rsn SUMN VCMI 1G

* next-stage sampling capacitors and wiring
clp OUTP 0 1.25p
cln OUTN 0 1.25p
* estimated wire load
cwp OUTP 0 50f
* estimated wire load
cwn OUTN 0 50f

* 0.2 V step on each plate moves each output by about 0.15 V
vsp SRCP 0 pwl(0 0.45 20n 0.45 20.1n 0.65 60n 0.65 60.1n 0.45)
vsn SRCN 0 pwl(0 0.65 20n 0.65 20.1n 0.45 60n 0.45 60.1n 0.65)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(OUTP) v(OUTN) @n.x1.xota.xm5p.nsg13_lv_nmos[ids] @n.x1.xota.xm5n.nsg13_lv_nmos[ids]
tran 20p 100n
let rate = deriv(v(OUTP))
meas tran rate_up max rate from=20n to=40n
meas tran rate_down min rate from=60n to=80n
meas tran icasc_p min @n.x1.xota.xm5p.nsg13_lv_nmos[ids] from=15n to=100n
meas tran icasc_n min @n.x1.xota.xm5n.nsg13_lv_nmos[ids] from=15n to=100n
meas tran vout_high max v(OUTP) from=20n to=60n
meas tran vout_low min v(OUTP) from=60n to=100n
let slew_up_vus = rate_up/1e6
let slew_down_vus = -rate_down/1e6
let icasc_min_ua = min(icasc_p, icasc_n)*1e6
print slew_up_vus slew_down_vus icasc_min_ua vout_high vout_low
.endc
.end
