* suitebiquad response: differential input step, 128 output samples
.include ip/biquad.sp
.option method=gear reltol=1e-4

* timing, read back by the post-script
.param tclk=31.25n tdclk=10n trelease=300n step_cycle=40 nsamples=128 vstep=200m
.param tstep={tdclk + (step_cycle - 1) * tclk + tclk / 4}
.param tstop={tdclk + (step_cycle + nsamples + 1) * tclk}
.csparam tstop={tstop}
.csparam tclk={tclk}
.csparam tdclk={tdclk}
.csparam step_cycle={step_cycle}
.csparam nsamples={nsamples}

* supplies, each with a meter and a source resistance
vdda_meter vdda_src 0 {vdd}
rdda vdda_src vdda 0.5
vddd_meter vddd_src 0 {vddd}
rddd vddd_src vddd 0.5

* clock and reset through real source impedances and edges
vclk clk_src 0 pulse(0 {vddd} {tdclk} 0.5n 0.5n {tclk / 2 - 0.5n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease + 1n} {vddd})
rrst rst_src rstn 1k

* differential step from a 200 ohm source at 0.55 V common mode
vinp inp_src 0 pwl(0 0.55 {tstep} 0.55 {tstep + 0.5n} {0.55 + vstep / 2})
vinn inn_src 0 pwl(0 0.55 {tstep} 0.55 {tstep + 0.5n} {0.55 - vstep / 2})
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
echo "step_cycle = $&step_cycle" >> params.txt
echo "nsamples = $&nsamples" >> params.txt
save v(inp) v(inn) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
+ v(xdut.vcmo1) v(xdut.vcmo2) v(xdut.vcmi1) v(xdut.vcmi2) i(vdda_meter) i(vddd_meter)
tran 0.1n $&tstop 0 0.2n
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
let inp = v(inp)
let inn = v(inn)
let outp = v(outp)
let outn = v(outn)
wrdata response.dat inp inn outp outn v1p v1n s1p s1n s2p s2n vcmo1 vcmo2 vcmi1 vcmi2 i(vdda_meter) i(vddd_meter)
.endc
.end
