* suitebiquad response: differential input step, 12 output samples
.include ip/biquad.sp
* Trapezoidal integration with a 0.5 ns step limit, because gear stopped with
* "timestep too small" at clock edges with the faster OTA. A 1 ns limit moved Q
* at slow by +0.046 (doc/solver.rst).
.option method=trap reltol=1e-3 klu
* A 10 Gohm shunt on every node (100 pA at 1 V) gives floating nodes a DC path
* during Newton steps. With 1 Tohm one mismatch sample in ten found no
* operating point (doc/failures.rst).
.option rshunt=1e10

* timing, read back by the post-script
* The run stops at the end of the last sampled phase 2. A reset released at
* 81.25 ns, seven cycles earlier, stopped the run at ff, 1.32 V, 0 C with
* "timestep too small" on vdda at 104 ns (doc/failures.rst).
.param tclk=31.25n tdclk=10n trelease=300n step_cycle=24 nsamples=12 vstep=200m
.param tstep={tdclk + (step_cycle - 1) * tclk + tclk / 4}
.param tstop={tdclk + (step_cycle + nsamples - 1) * tclk}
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
* a 5 ns reset edge, as from a pad or a logic driver; a 1 ns edge stopped
* ngspice's timestep at the fast corner (doc/failures.rst)
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease + 5n} {vddd})
rrst rst_src rstn 1k

* differential step from a 200 ohm source at 0.55 V common mode
vinp inp_src 0 pwl(0 0.55 {tstep} 0.55 {tstep + 0.5n} {0.55 + vstep / 2})
vinn inn_src 0 pwl(0 0.55 {tstep} 0.55 {tstep + 0.5n} {0.55 - vstep / 2})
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
echo "step_cycle = $&step_cycle" >> params.txt
echo "nsamples = $&nsamples" >> params.txt
save v(inp) v(inn) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
+ v(xdut.vcmo1) v(xdut.vcmo2) v(xdut.vcmi1) v(xdut.vcmi2) i(vdda_meter) i(vddd_meter)
+ v(xdut.rst) v(xdut.phi1) v(xdut.phi2)
tran 0.1n $&tstop 0 0.5n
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
let rst = v(xdut.rst)
let phi1 = v(xdut.phi1)
let phi2 = v(xdut.phi2)
wrdata response.dat inp inn outp outn v1p v1n s1p s1n s2p s2n vcmo1 vcmo2 vcmi1 vcmi2 i(vdda_meter) i(vddd_meter) rst phi1 phi2
.endc
.end
