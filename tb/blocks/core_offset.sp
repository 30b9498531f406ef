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

* saturation margins (the kit reports PMOS vds and vdss as magnitudes)
let vm5p = @n.x1.xota.xm5p.nsg13_lv_nmos[vds] - @n.x1.xota.xm5p.nsg13_lv_nmos[vdss]
let vm5n = @n.x1.xota.xm5n.nsg13_lv_nmos[vds] - @n.x1.xota.xm5n.nsg13_lv_nmos[vdss]
let vm3p = @n.x1.xota.xm3p.nsg13_lv_nmos[vds] - @n.x1.xota.xm3p.nsg13_lv_nmos[vdss]
let vm3n = @n.x1.xota.xm3n.nsg13_lv_nmos[vds] - @n.x1.xota.xm3n.nsg13_lv_nmos[vdss]
let vm4p = @n.x1.xota.xm4p.nsg13_lv_nmos[vds] - @n.x1.xota.xm4p.nsg13_lv_nmos[vdss]
let vm4n = @n.x1.xota.xm4n.nsg13_lv_nmos[vds] - @n.x1.xota.xm4n.nsg13_lv_nmos[vdss]
let vm6p = @n.x1.xota.xm6p.nsg13_lv_pmos[vds] - @n.x1.xota.xm6p.nsg13_lv_pmos[vdss]
let vm6n = @n.x1.xota.xm6n.nsg13_lv_pmos[vds] - @n.x1.xota.xm6n.nsg13_lv_pmos[vdss]
let vm7p = @n.x1.xota.xm7p.nsg13_lv_pmos[vds] - @n.x1.xota.xm7p.nsg13_lv_pmos[vdss]
let vm7n = @n.x1.xota.xm7n.nsg13_lv_pmos[vds] - @n.x1.xota.xm7n.nsg13_lv_pmos[vdss]
let vmcp = @n.x1.xota.xmcp.nsg13_lv_nmos[vds] - @n.x1.xota.xmcp.nsg13_lv_nmos[vdss]
let vmcn = @n.x1.xota.xmcn.nsg13_lv_nmos[vds] - @n.x1.xota.xmcn.nsg13_lv_nmos[vdss]
let vmgp = @n.x1.xota.xmgp.nsg13_lv_nmos[vds] - @n.x1.xota.xmgp.nsg13_lv_nmos[vdss]
let vmgn = @n.x1.xota.xmgn.nsg13_lv_nmos[vds] - @n.x1.xota.xmgn.nsg13_lv_nmos[vdss]
let vmlp = @n.x1.xota.xmlp.nsg13_lv_pmos[vds] - @n.x1.xota.xmlp.nsg13_lv_pmos[vdss]
let vmln = @n.x1.xota.xmln.nsg13_lv_pmos[vds] - @n.x1.xota.xmln.nsg13_lv_pmos[vdss]
let cascode_margin_mv = min(min(min(vm5p, vm5n), min(vm3p, vm3n)), min(vm4p, vm4n))*1e3
let load_margin_mv = min(min(vm6p, vm6n), min(vm7p, vm7n))*1e3
let booster_margin_mv = min(min(min(vmcp, vmcn), min(vmgp, vmgn)), min(vmlp, vmln))*1e3
print cm_offset_mv cm_to_vcmr_mv vcmr_to_vcmo_mv sum_offset_mv vout_diff_mv cmc_v idd_ua
print cascode_margin_mv load_margin_mv booster_margin_mv

ac lin 1 10 10
let a0 = mag(v(OUTP)-v(OUTN))/mag(v(SUMP)-v(SUMN))
let a0_db = db(a0)
print a0_db
.endc
.end
