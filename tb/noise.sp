* suitebiquad noise: .noise of the transistors with the clock held in each phase
.include ip/biquad.sp
.option method=gear reltol=1e-4

* supplies and held clock
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vclk clk_src 0 dc 0
rclk clk_src clk 50
vrst rstn 0 {vddd}
.csparam vddd_level={vddd}

* the synchroniser has released reset. ngspice drops .nodeset when it falls back on
* source stepping, so bench resistors hold both flops' slave latches in that state.
rhold1 xdut.xclk.xsync_first.net5 vddd 10k
rhold2 xdut.xclk.xsync_second.net5 vddd 10k

* quiet input from a 200 ohm source
vinp inp_src 0 dc 0.55 ac 1
vinn inn_src 0 0.55
rinp inp_src inp 200
rinn inn_src inn 200

xdut inp inn outp outn clk rstn vdda vddd 0 biquad

* bench resistors: with the clock held only charge would set the summing nodes' DC.
* 1 Gohm let about 85 pA of switch leakage move them by 85 mV, so 10 Mohm is used.
rbench1p xdut.s1p xdut.vcmi1 10meg
rbench1n xdut.s1n xdut.vcmi1 10meg
rbench2p xdut.s2p xdut.vcmi2 10meg
rbench2n xdut.s2n xdut.vcmi2 10meg

* next-stage sampling capacitors
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
alter vclk dc=0
noise v(outp,outn) vinp lin 201 3meg 5meg
setplot noise2
let ota_phase2 = onoise_total
alter vclk dc=$&vddd_level
noise v(outp,outn) vinp lin 201 3meg 5meg
setplot noise4
let ota_phase1 = onoise_total
echo "vn_ota_phase1 = $&ota_phase1" > noise.txt
echo "vn_ota_phase2 = $&noise2.ota_phase2" >> noise.txt
.endc
.end
