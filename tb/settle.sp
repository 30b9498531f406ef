* suitebiquad settle: phase settling of both cores with a 0.6 Vppd tone, stretched phases
.include ip/biquad.sp
* Trapezoidal integration with KLU and a 0.5 ns step limit, so the held phases
* no longer run at 0.2 ns steps. It keeps reltol 1e-4, because at 1e-3 core 1's
* error at slow rose from 2.80 to 3.06 % of its step (doc/solver.rst).
.option method=trap reltol=1e-4 klu
* A 1 Tohm shunt on every node (1 pA at 1 V) gives floating nodes a DC path
* during Newton steps (doc/failures.rst).
.option rshunt=1e12

* The tone starts with the kick of tb/tone_kick.sp and runs until first_cycle.
* In each of the next stretched_cycles cycles phase 1 and then phase 2 are held
* for hold_cycles clocks, and the input is frozen over each held phase, so every
* held phase ends at the value that its transfer settles to. The filter resumes
* in step, the tone delayed by the hold. Nothing before the normal end of a
* phase sees the hold.
.param tclk=31.25n tdclk=10n trelease=300n
.param tone_cycles=15 nsamples=119 vtone=0.3
.param ftone={tone_cycles / (nsamples * tclk)}
.param first_cycle=24 stretched_cycles=4 hold_cycles=6
.include tb/tone_kick.sp
.param thold={hold_cycles * tclk}
.param tcycle={tclk + 2 * thold}
.param tfirst={tdclk + first_cycle * tclk}
.param tstop={tfirst + stretched_cycles * tcycle + 2 * tclk}
.csparam tstop={tstop}
.csparam tclk={tclk}
.csparam tdclk={tdclk}
.csparam first_cycle={first_cycle}
.csparam stretched_cycles={stretched_cycles}
.csparam hold_cycles={hold_cycles}

* supplies, each with a meter and a source resistance
vdda_meter vdda_src 0 {vdd}
rdda vdda_src vdda 0.5
vddd_meter vddd_src 0 {vddd}
rddd vddd_src vddd 0.5

* Held time so far, at time t: phase 1 of stretched cycle n is held from
* tfirst + n tcycle + tclk / 4, phase 2 from tfirst + n tcycle + thold + 3 tclk / 4.
* Each hold starts in the middle of its half period and lasts whole clocks.
.func held1(t, n) { min(max(t - (tfirst + n * tcycle + tclk / 4), 0), thold) }
.func held2(t, n) { min(max(t - (tfirst + n * tcycle + thold + 3 * tclk / 4), 0), thold) }
.func held_early(t) { held1(t, 0) + held2(t, 0) + held1(t, 1) + held2(t, 1) }
.func held_late(t) { held1(t, 2) + held2(t, 2) + held1(t, 3) + held2(t, 3) }
.func held(t) { held_early(t) + held_late(t) }
.func holding1(t, n) { (t > tfirst + n * tcycle + tclk / 4) * (t < tfirst + n * tcycle + tclk / 4 + thold) }
.func holding2(t, n) { (t > tfirst + n * tcycle + thold + 3 * tclk / 4) * (t < tfirst + n * tcycle + 2 * thold + 3 * tclk / 4) }
.func holding_high(t) { holding1(t, 0) + holding1(t, 1) + holding1(t, 2) + holding1(t, 3) }
.func holding_low(t) { holding2(t, 0) + holding2(t, 1) + holding2(t, 2) + holding2(t, 3) }

* clock and reset through real source impedances and edges
vclk_free clk_free 0 pulse(0 {vddd} {tdclk} 0.5n 0.5n {tclk / 2 - 0.5n} {tclk})
bclk clk_src 0 v = holding_high(time) * {vddd} + (1 - holding_high(time) - holding_low(time)) * v(clk_free)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease + 5n} {vddd})
rrst rst_src rstn 1k

* The input freezes a quarter clock before each hold, at the start of the held
* phase, so that the held phase settles a step of its own.
.func frozen(t) { held(t + tclk / 4) }
* The kick ends before the first hold, so it needs no frozen time.
binp inp_src 0 v = 0.55 + (time > {trelease}) * {vtone / 2} * (sin(2 * pi * {ftone} * (time - frozen(time) - {trelease})) + kick(time))
binn inn_src 0 v = 0.55 - (time > {trelease}) * {vtone / 2} * (sin(2 * pi * {ftone} * (time - frozen(time) - {trelease})) + kick(time))
rinp inp_src inp 200
rinn inn_src inn 200

xdut inp inn outp outn clk rstn vdda vddd 0 biquad

* bench resistors: the operating point starts in reset with the clock held,
* where the boot capacitors' charge has no DC solution; at fast it failed
* without these. Each holds a boot_top at VDDD and moves a boosted gate by
* under 0.1 % in a normal phase and under 0.5 mV over a hold.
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
echo "first_cycle = $&first_cycle" >> params.txt
echo "stretched_cycles = $&stretched_cycles" >> params.txt
echo "hold_cycles = $&hold_cycles" >> params.txt
save v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.phi1) v(xdut.phi2)
+ v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(xdut.vcmi1) v(xdut.vcmi2)
tran 0.1n $&tstop 0 0.5n
let clk = v(clk)
let inp = v(inp)
let inn = v(inn)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let outp = v(outp)
let outn = v(outn)
let phi1 = v(xdut.phi1)
let phi2 = v(xdut.phi2)
let s1p = v(xdut.s1p)
let s1n = v(xdut.s1n)
let s2p = v(xdut.s2p)
let s2n = v(xdut.s2n)
let vcmi1 = v(xdut.vcmi1)
let vcmi2 = v(xdut.vcmi2)
wrdata settle.dat clk inp inn outp outn v1p v1n phi1 phi2 s1p s1n s2p s2n vcmi1 vcmi2
.endc
.end
