* CMFB common-mode shift for a 0.6 Vppd output tone

vdd VDDA 0 {vdd}
x1 SUMP SUMN OUTP OUTN VCMO VCMI VDDA 0 core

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

* 0.204 V peak on each plate gives 0.3 V peak differential at the output
vsp SRCP 0 sin(0.55 0.204 4meg 100n 0)
vsn SRCN 0 sin(0.55 -0.204 4meg 100n 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(OUTP) v(OUTN)
tran 0.1n 1.6u
let cm = (v(OUTP)+v(OUTN))/2
let diff = v(OUTP)-v(OUTN)
meas tran cm_rest avg cm from=50n to=100n
meas tran cm_low min cm from=1.1u to=1.6u
meas tran cm_high max cm from=1.1u to=1.6u
meas tran diff_peak max diff from=1.1u to=1.6u
meas tran outp_min min v(OUTP) from=1.1u to=1.6u
meas tran outn_min min v(OUTN) from=1.1u to=1.6u
let cm_shift_mv = max(cm_rest-cm_low, cm_high-cm_rest)*1e3
let vout_min_v = min(outp_min, outn_min)
let vppd = 2*diff_peak
print cm_shift_mv vout_min_v vppd cm_rest
.endc
.end
