* core supply rejection: VDDA ripple to the output common mode and the references, small signal

vdd VDDA 0 dc {vdd} ac 1
x1 SUMP SUMN OUTP OUTN VCMO VCMI VDDA 0 core

* integrating and branch capacitors, as core 1 sees them in phase 2
cfbp OUTP SUMN 1.7p
cfbn OUTN SUMP 1.7p
ck4p SUMP 0 1.25p
ck4n SUMN 0 1.25p
ck2p SUMP 0 0.31p
ck2n SUMN 0 0.31p

* K5 sampling capacitor and estimated wire load
clp OUTP 0 1.28p
cln OUTN 0 1.28p
cwp OUTP 0 50f
cwn OUTN 0 50f

* Bench DC servo: the summing nodes sit at VCMI in common mode and follow minus
* the output difference through 1 Mohm, so the input offset cannot rail the outputs.
esp SRVP VCMI OUTN OUTP 0.5
esn SRVN VCMI OUTP OUTN 0.5
rsp SRVP SUMP 1meg
rsn SRVN SUMN 1meg

.option method=gear reltol=1e-4
.control
set num_threads=1
ac lin 1 1meg 1meg
let cm = 0.5 * (v(OUTP) + v(OUTN))
let cm_psrr_db = -db(cm)
let vcmr_psrr_db = -db(v(x1.VCMR))
let vcmo_psrr_db = -db(v(VCMO))
let vcmi_psrr_db = -db(v(VCMI))
echo "cm_psrr_db = $&cm_psrr_db"
echo "vcmr_psrr_db = $&vcmr_psrr_db"
echo "vcmo_psrr_db = $&vcmo_psrr_db"
echo "vcmi_psrr_db = $&vcmi_psrr_db"

* rejection against ripple frequency, for the datasheet's curve
ac dec 10 10k 16meg
let cm_rejection_db = -db(0.5 * (v(OUTP) + v(OUTN)))
let vcmr_rejection_db = -db(v(x1.VCMR))
set wr_singlescale
set wr_vecnames
wrdata psrr_sweep.dat cm_rejection_db vcmr_rejection_db
.endc
.end
