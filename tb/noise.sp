* suitebiquad noise: .noise of the transistors with the clock held in each phase
.include ip/biquad.sp
.option method=gear reltol=1e-4
* With the clock held and reset released, the integrators have no DC feedback and
* the operating point failed at slow. A 10 Gohm shunt on every node (100 pA at
* 1 V) gives Newton a path; with 1 Tohm the operating point failed at slow once
* both cores were extracted (doc/solver.rst).
.option rshunt=1e10

* supplies and held clock
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vclk clk_src 0 dc 0
rclk clk_src clk 50
vrst rstn 0 {vddd}
.csparam vddd_level={vddd}

* the synchroniser has released reset. ngspice drops .nodeset when it falls back on
* source stepping, so bench resistors hold both flops' slave latches in that state.
* 10 kohm lost to the latch's own 0.42 um pull-down at fast, so they are 1 kohm.
rhold1 xdut.xclk.xsync_first.net5 vddd 1k
rhold2 xdut.xclk.xsync_second.net5 vddd 1k

* quiet input from a 200 ohm source
vinp inp_src 0 dc 0.55 ac 1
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

* bench resistors: with the clock held only charge would set the summing nodes' DC.
* 1 Gohm let about 85 pA of switch leakage move them by 85 mV, so 10 Mohm is used.
rbench1p xdut.s1p xdut.vcmi1 10meg
rbench1n xdut.s1n xdut.vcmi1 10meg
rbench2p xdut.s2p xdut.vcmi2 10meg
rbench2n xdut.s2n xdut.vcmi2 10meg

* bench resistors: with the clock held the integrators have no DC feedback, and
* the phase-2 operating point failed at slow. 1 Gohm across each integrating
* capacitor gives it some (a pole near 100 Hz, far below the loop's band) and
* lifts the summing nodes by about 3 mV towards the outputs.
rdc1p xdut.s1n xdut.v1p 1g
rdc1n xdut.s1p xdut.v1n 1g
rdc2p xdut.s2n outp 1g
rdc2n xdut.s2p outn 1g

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
