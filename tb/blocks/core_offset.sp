* core output common-mode offset and DC gain in a DC-servoed closed loop

vdd VDDA 0 {vdd}
x1 SUMP SUMN OUTP OUTN VCMO VCMI VDDA 0 core

* integrating and branch capacitors
cfbp OUTP SUMN 1.7p
cfbn OUTN SUMP 1.7p
ck4p SUMP 0 1.25p
ck4n SUMN 0 1.25p
ck2p SUMP 0 0.31p
ck2n SUMN 0 0.31p

* next-stage load
clp OUTP 0 0.5p
cln OUTN 0 0.5p
* estimated wire load
cwp OUTP 0 50f
* estimated wire load
cwn OUTN 0 50f

* Bench DC servo: the summing nodes are held at VCMI in common mode and driven
* with minus the output difference through 1 Mohm, so the OTA input offset
* cannot rail the outputs. The AC source rides on the servo to read A0.
vacp SRVP0 VCMI dc 0 ac 0.5
vacn SRVN0 VCMI dc 0 ac 0.5 180
esp SRVP SRVP0 OUTN OUTP 0.5
esn SRVN SRVN0 OUTP OUTN 0.5
rsp SRVP SUMP 1meg
rsn SRVN SUMN 1meg

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let cm_out = (v(OUTP)+v(OUTN))/2
let cm_offset_mv = (cm_out - v(VCMO))*1e3
let cm_to_vcmr_mv = (cm_out - v(x1.VCMR))*1e3
let vcmr_to_vcmo_mv = (v(VCMO) - v(x1.VCMR))*1e3
let sum_offset_mv = ((v(SUMP)+v(SUMN))/2 - v(VCMI))*1e3
let vout_diff_mv = (v(OUTP)-v(OUTN))*1e3
let cmc_v = v(x1.CMC)
let idd_ua = -i(vdd)*1e6

* The core is the extracted cell in sign-off, whose devices are renumbered, so
* the OTA's saturation margins (device parameters) are not read here.
print cm_offset_mv cm_to_vcmr_mv vcmr_to_vcmo_mv sum_offset_mv vout_diff_mv cmc_v idd_ua

ac lin 1 10 10
let a0 = mag(v(OUTP)-v(OUTN))/mag(v(SUMP)-v(SUMN))
let a0_db = db(a0)
print a0_db
.endc
.end
