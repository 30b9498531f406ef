* suitebiquad ripple: 10 mV at 1 MHz on both supplies, no input
.include ip/biquad.sp
.option method=gear reltol=1e-4

* 64 samples hold two ripple periods
.param tclk=31.25n tdclk=10n trelease=300n nsamples=64 record_cycle=60
.param fripple=1meg vripple=10m
.param tstop={tdclk + (record_cycle + nsamples + 1) * tclk}
.csparam tstop={tstop}
.csparam tclk={tclk}
.csparam tdclk={tdclk}
.csparam nsamples={nsamples}
.csparam record_cycle={record_cycle}
.csparam fripple={fripple}

* rippled supplies, each with a meter and a source resistance
vdda_meter vdda_src 0 dc {vdd} sin({vdd} {vripple} {fripple})
rdda vdda_src vdda 0.5
vddd_meter vddd_src 0 dc {vddd} sin({vddd} {vripple} {fripple})
rddd vddd_src vddd 0.5

* clock and reset through real source impedances and edges
vclk clk_src 0 pulse(0 {vddd} {tdclk} 0.5n 0.5n {tclk / 2 - 0.5n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease + 1n} {vddd})
rrst rst_src rstn 1k

* quiet input from a 200 ohm source
vinp inp_src 0 0.55
vinn inn_src 0 0.55
rinp inp_src inp 200
rinn inn_src inn 200

xdut inp inn outp outn clk rstn vdda vddd 0 biquad

* next-stage sampling capacitors
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "tclk = $&tclk" > params.txt
echo "tdclk = $&tdclk" >> params.txt
echo "nsamples = $&nsamples" >> params.txt
echo "record_cycle = $&record_cycle" >> params.txt
echo "fripple = $&fripple" >> params.txt
save v(vdda) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
+ v(xdut.vcmo1) v(xdut.vcmo2) v(xdut.vcmi1) v(xdut.vcmi2) i(vdda_meter) i(vddd_meter)
tran 0.1n $&tstop 0 0.2n
let vdda = v(vdda)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let s1p = v(xdut.s1p)
let s1n = v(xdut.s1n)
let s2p = v(xdut.s2p)
let s2n = v(xdut.s2n)
let vcmo1 = v(xdut.vcmo1)
let vcmo2 = v(xdut.vcmo2)
let vcmi1 = v(xdut.vcmi1)
let vcmi2 = v(xdut.vcmi2)
let outp = v(outp)
let outn = v(outn)
wrdata ripple.dat vdda outp outn v1p v1n s1p s1n s2p s2n vcmo1 vcmo2 vcmi1 vcmi2 i(vdda_meter) i(vddd_meter)
.endc
.end
