* OTA with CMFB and bias
.include ota.sp
.include cmfb.sp
.include bias.sp

.subckt core INP INN OUTP OUTN VCMO VCMI VDDA VSS
xota INP INN OUTP OUTN CMC IBP1 IBP2 IBN1 IBN2 VDDA VSS ota
xcmfb OUTP OUTN VCMR CMC IBN1 IBP2 VDDA VSS cmfb
xbias IBP1 IBP2 IBN1 IBN2 VCMR VCMO VCMI VDDA VSS bias
.ends
