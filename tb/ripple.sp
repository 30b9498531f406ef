* suitebiquad ripple: 10 mV at 1 MHz on both supplies, no input
.include ip/biquad.sp
* Trapezoidal integration, KLU, reltol 1e-3 and a 0.5 ns step limit in place of
* gear, SPARSE, 1e-4 and 0.2 ns. Gear stopped at fast with "timestep too small"
* at clock edges; doc/solver.rst has the figures.
.option method=trap reltol=1e-3 klu
* A 10 Gohm shunt on every node (100 pA at 1 V) gives floating nodes a DC path
* during Newton steps. With 1 Tohm one mismatch sample in ten found no
* operating point (doc/failures.rst).
.option rshunt=1e10

* 32 samples hold one ripple period; the post-script fits the filter's ring from
* reset release out of them. The run stops at the end of the last sampled
* phase 2.
.param tclk=31.25n tdclk=10n trelease=300n nsamples=32 record_cycle=24
.param fripple=1meg vripple=10m
.param tstop={tdclk + (record_cycle + nsamples - 1) * tclk}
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
* a 5 ns reset edge, as from a pad or a logic driver; a 1 ns edge stopped
* ngspice's timestep at the fast corner (doc/failures.rst)
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease + 5n} {vddd})
rrst rst_src rstn 1k

* quiet input from a 200 ohm source
vinp inp_src 0 0.55
vinn inn_src 0 0.55
rinp inp_src inp 200
rinn inn_src inn 200

xdut inp inn outp outn clk rstn vdda vddd 0 biquad

* bench resistors: the operating point starts in reset with the clock held,
* where the boot capacitors' charge has no DC solution; at fast it failed
* without these. Each holds a boot_top at VDDD, where its recharge device holds
* it while off, and moves a boosted gate by under 0.1 % in a phase.
rboot_b4p_rest xdut.xsc.xb4p_rest.boot_top vddd 100meg
rboot_b4n_rest xdut.xsc.xb4n_rest.boot_top vddd 100meg
rboot_b4p_sample xdut.xsc.xb4p_sample.boot_top vddd 100meg
rboot_b4n_sample xdut.xsc.xb4n_sample.boot_top vddd 100meg
rboot_b5p_sample xdut.xsc.xb5p_sample.boot_top vddd 100meg
rboot_b5n_sample xdut.xsc.xb5n_sample.boot_top vddd 100meg
rboot_b5p_rest xdut.xsc.xb5p_rest.boot_top vddd 100meg
rboot_b5n_rest xdut.xsc.xb5n_rest.boot_top vddd 100meg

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
+ v(xdut.rst) v(xdut.phi1) v(xdut.phi2)
tran 0.1n $&tstop 0 0.5n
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
let rst = v(xdut.rst)
let phi1 = v(xdut.phi1)
let phi2 = v(xdut.phi2)
wrdata ripple.dat vdda outp outn v1p v1n s1p s1n s2p s2n vcmo1 vcmo2 vcmi1 vcmi2 i(vdda_meter) i(vddd_meter) rst phi1 phi2
.endc
.end
