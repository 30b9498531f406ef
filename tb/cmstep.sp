* suitebiquad cmstep: 10 uA into every output with the clock held in each phase
.include ip/biquad.sp
* Trapezoidal integration with KLU, reltol 1e-3 and a 0.5 ns step limit, as in
* the response bench. Against gear with 0.2 ns no settling time moved by more
* than 33 ps, and the coarser points alone bias the band crossing by 12 ps at
* most (doc/solver.rst).
.option method=trap reltol=1e-3 klu
* A 1 Tohm shunt on every node (1 pA at 1 V) gives floating nodes a DC path
* during Newton steps (doc/failures.rst).
.option rshunt=1e12

* timing, read back by the post-script
.param tclk=31.25n tdclk=10n trelease=300n alive_cycle=16
.param thold1={tdclk + 24 * tclk + tclk / 4} tresume={tdclk + 32 * tclk + tclk / 4}
.param thold2={tdclk + 40 * tclk + 3 * tclk / 4}
.param tstep1={thold1 + 40n} tstep2={thold2 + 40n} step_record=200n final_window=20n settle_tol=1m
.param istep=10u
.param tstop={tstep2 + 240n}
.csparam tstop={tstop}
.csparam tclk={tclk}
.csparam tdclk={tdclk}
.csparam alive_cycle={alive_cycle}
.csparam tstep1={tstep1}
.csparam tstep2={tstep2}
.csparam step_record={step_record}
.csparam final_window={final_window}
.csparam settle_tol={settle_tol}

* supplies, each with a meter and a source resistance
vdda_meter vdda_src 0 {vdd}
rdda vdda_src vdda 0.5
vddd_meter vddd_src 0 {vddd}
rddd vddd_src vddd 0.5

* clock held high (phase 1) from thold1, running again from tresume, held low (phase 2) from thold2
vpulse clk_pulse 0 pulse(0 {vddd} {tdclk} 0.5n 0.5n {tclk / 2 - 0.5n} {tclk})
bclk clk_src 0 v = time < {thold1} ? v(clk_pulse) : (time < {tresume} ? {vddd} : (time < {thold2} ? v(clk_pulse) : 0))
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

* 10 uA into each of the four outputs, on at tstep1, off at tstep2, 0.5 ns edges
iop 0 outp pwl(0 0 {tstep1} 0 {tstep1 + 0.5n} {istep} {tstep2} {istep} {tstep2 + 0.5n} 0)
ion 0 outn pwl(0 0 {tstep1} 0 {tstep1 + 0.5n} {istep} {tstep2} {istep} {tstep2 + 0.5n} 0)
i1p 0 xdut.v1p pwl(0 0 {tstep1} 0 {tstep1 + 0.5n} {istep} {tstep2} {istep} {tstep2 + 0.5n} 0)
i1n 0 xdut.v1n pwl(0 0 {tstep1} 0 {tstep1 + 0.5n} {istep} {tstep2} {istep} {tstep2 + 0.5n} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "tclk = $&tclk" > params.txt
echo "tdclk = $&tdclk" >> params.txt
echo "alive_cycle = $&alive_cycle" >> params.txt
echo "tstep1 = $&tstep1" >> params.txt
echo "tstep2 = $&tstep2" >> params.txt
echo "step_record = $&step_record" >> params.txt
echo "final_window = $&final_window" >> params.txt
echo "settle_tol = $&settle_tol" >> params.txt
save v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
+ v(xdut.vcmo1) v(xdut.vcmo2) v(xdut.vcmi1) v(xdut.vcmi2) i(vdda_meter) i(vddd_meter)
+ v(xdut.rst) v(xdut.phi1) v(xdut.phi2)
tran 0.05n $&tstop 0 0.5n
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
wrdata cmstep.dat outp outn v1p v1n s1p s1n s2p s2n vcmo1 vcmo2 vcmi1 vcmi2 i(vdda_meter) i(vddd_meter) rst phi1 phi2
.endc
.end
