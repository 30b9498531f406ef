* core with each output cut between the OTA and the CMFB, for the loop bench's probes
.include ota.sp
.include cmfb.sp
.include bias.sp

* AP and AN are the OTA's outputs, BP and BN the CMFB's sense gates and feedforward plates
.subckt core_split INP INN AP AN BP BN VCMO VCMI VDDA VSS
xota INP INN AP AN CMC IBP1 IBP2 IBN1 IBN2 VDDA VSS ota
xcmfb BP BN VCMR CMC IBN1 IBP2 VDDA VSS cmfb
xbias IBP1 IBP2 IBN1 IBN2 VCMR VCMO VCMI VDDA VSS bias
.ends
