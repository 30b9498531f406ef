* suitebiquad loop: Tian loop-gain probes at the OTA outputs, clock held
.option method=gear reltol=1e-4
* With the clock held and reset released, the integrators have no DC feedback and
* the operating point failed at slow. A 10 Gohm shunt on every node (100 pA at
* 1 V) gives Newton a path; 1 Tohm failed at slow once core 2 was extracted.
.option rshunt=1e10
* Each analysis solves its operating point from reset, and gmin stepping failed
* in every one of them at typ and in five of eleven at slow and fast before
* source stepping converged. We skip it, which gives the same margins in a fifth
* of the time.
.option gminsteps=0

* Core 1 is core_split, drawn with its OTA outputs (a) cut from the CMFB sense gates
* and feedforward plates (b), so that its probes break the CMFB loop too. Core 2 is
* the real cell, probed at its outputs.

* supplies and held clock
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vclk clk_src 0 dc 0
rclk clk_src clk 50
vrst rstn 0 {vddd}

* the synchroniser has released reset. ngspice drops .nodeset when it falls back on
* source stepping, so bench resistors hold both flops' slave latches in that state.
* 10 kohm lost to the latch's own 0.42 um pull-down at fast, so they are 1 kohm.
rhold1 xclk.xsync_first.net5 vddd 1k
rhold2 xclk.xsync_second.net5 vddd 1k
.csparam vddd_level={vddd}

* quiet input from a 200 ohm source
vinp inp_src 0 0.55
vinn inn_src 0 0.55
rinp inp_src inp 200
rinn inn_src inn 200

xclk clk rstn phi1 phi1d phi2 phi2d phi1b phi1db phi2b phi2db rst rstb vddd 0 clkgen
xcore1 s1p s1n a1p a1n b1p b1n vcmo1 vcmi1 vdda 0 core_split
xcore2 s2p s2n a2p a2n vcmo2 vcmi2 vdda 0 core
xsc inp inn s1p s1n b1p b1n s2p s2n b2p b2n vcmo1 vcmi1 vcmo2 vcmi2
+ phi1 phi1d phi2 phi2d phi1b phi1db phi2b phi2db rst rstb vddd 0 swcap

* Tian probes, from the driving side a to the load side b
vpr1p b1p a1p dc 0 ac 0
vpr1n b1n a1n dc 0 ac 0
vpr2p b2p a2p dc 0 ac 0
vpr2n b2n a2n dc 0 ac 0
ipr1p 0 a1p dc 0 ac 0
ipr1n 0 a1n dc 0 ac 0
ipr2p 0 a2p dc 0 ac 0
ipr2n 0 a2n dc 0 ac 0

* bench resistors: with the clock held only charge would set the summing nodes' DC.
* 1 Gohm let about 85 pA of switch leakage move them by 85 mV, so 10 Mohm is used.
rbench1p s1p vcmi1 10meg
rbench1n s1n vcmi1 10meg
rbench2p s2p vcmi2 10meg
rbench2n s2n vcmi2 10meg

* bench resistors: with the clock held the boot capacitors' charge has no DC
* solution, and the operating point failed at slow. Each boot_top is held through
* 100 Mohm, at VDDD while its switch is off (where its recharge device holds it)
* and at the running gate voltage while it is on. Held at VDDD, the switch that is
* on had 1.08 V on its gate at slow in place of about 1.28 V, K5's switch was
* nearly off and C5 hung off the OTA through kilohms.
* The running gate is 0.787 (VDDD + plate), the boot capacitor's charge shared with
* the gate, within 3 mV of the switch bench's gate at 0.39 to 0.69 V and all three
* corners.
.param boost_share=0.787
bhold_b4p_rest hold_b4p_rest 0 v = v(vddd) + (1 - v(phi1db) / v(vddd)) * (boost_share * (v(vddd) + v(vcmo2)) - v(vddd))
bhold_b4n_rest hold_b4n_rest 0 v = v(vddd) + (1 - v(phi1db) / v(vddd)) * (boost_share * (v(vddd) + v(vcmo2)) - v(vddd))
bhold_b4p_sample hold_b4p_sample 0 v = v(vddd) + (1 - v(phi2db) / v(vddd)) * (boost_share * (v(vddd) + v(b2p)) - v(vddd))
bhold_b4n_sample hold_b4n_sample 0 v = v(vddd) + (1 - v(phi2db) / v(vddd)) * (boost_share * (v(vddd) + v(b2n)) - v(vddd))
bhold_b5p_sample hold_b5p_sample 0 v = v(vddd) + (1 - v(phi2db) / v(vddd)) * (boost_share * (v(vddd) + v(b1p)) - v(vddd))
bhold_b5n_sample hold_b5n_sample 0 v = v(vddd) + (1 - v(phi2db) / v(vddd)) * (boost_share * (v(vddd) + v(b1n)) - v(vddd))
bhold_b5p_rest hold_b5p_rest 0 v = v(vddd) + (1 - v(phi1db) / v(vddd)) * (boost_share * (v(vddd) + v(vcmo1)) - v(vddd))
bhold_b5n_rest hold_b5n_rest 0 v = v(vddd) + (1 - v(phi1db) / v(vddd)) * (boost_share * (v(vddd) + v(vcmo1)) - v(vddd))
rboot_b4p_rest xsc.xb4p_rest.boot_top hold_b4p_rest 100meg
rboot_b4n_rest xsc.xb4n_rest.boot_top hold_b4n_rest 100meg
rboot_b4p_sample xsc.xb4p_sample.boot_top hold_b4p_sample 100meg
rboot_b4n_sample xsc.xb4n_sample.boot_top hold_b4n_sample 100meg
rboot_b5p_sample xsc.xb5p_sample.boot_top hold_b5p_sample 100meg
rboot_b5n_sample xsc.xb5n_sample.boot_top hold_b5n_sample 100meg
rboot_b5p_rest xsc.xb5p_rest.boot_top hold_b5p_rest 100meg
rboot_b5n_rest xsc.xb5n_rest.boot_top hold_b5n_rest 100meg

* bench resistors: with the clock held the integrators have no DC feedback, and
* the phase-2 operating point failed at slow. 1 Gohm across each integrating
* capacitor gives it some (a pole near 100 Hz, far below the loop's band) and
* lifts the summing nodes by about 3 mV towards the outputs.
rdc1p s1n b1p 1g
rdc1n s1p b1n 1g
rdc2p s2n b2p 1g
rdc2n s2p b2n 1g

* next-stage sampling capacitors
cloadp b2p 0 0.5p
cloadn b2n 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* phase 2 held: core 1 sees K4 transfer (lower feedback factor)
op
let s1_offset = 1000 * (v(s1p) - v(vcmi1))
let s2_offset = 1000 * (v(s2p) - v(vcmi2))
echo "summing1_offset_mv = $&s1_offset"
echo "summing2_offset_mv = $&s2_offset"

* Each analysis starts from reset. At slow, every ac analysis that followed a
* converged operating point failed its own operating point, and the same
* analysis from reset converged. Probe settings are still set and cleared
* around each analysis.

* differential, core 1, phase 2
reset
alter vpr1p acmag=1
alter vpr1n acmag=1
alter vpr1n acphase=180
ac dec 40 10k 10g
wrdata loop_dm_core1_phase2_v.dat v(a1p) v(b1p) i(vpr1p)
alter vpr1p acmag=0
alter vpr1n acmag=0

reset
alter ipr1p acmag=1
alter ipr1n acmag=1
alter ipr1n acphase=180
ac dec 40 10k 10g
wrdata loop_dm_core1_phase2_i.dat v(a1p) v(b1p) i(vpr1p)
alter ipr1p acmag=0
alter ipr1n acmag=0

* common mode, core 1, phase 2
reset
alter vpr1p acmag=1
alter vpr1n acmag=1
alter vpr1n acphase=0
ac dec 40 10k 10g
wrdata loop_cm_core1_phase2_v.dat v(a1p) v(b1p) i(vpr1p)
alter vpr1p acmag=0
alter vpr1n acmag=0

reset
alter ipr1p acmag=1
alter ipr1n acmag=1
alter ipr1n acphase=0
ac dec 40 10k 10g
wrdata loop_cm_core1_phase2_i.dat v(a1p) v(b1p) i(vpr1p)
alter ipr1p acmag=0
alter ipr1n acmag=0

* phase 1 held: core 1 holds (feedback factor about 0.70), core 2 transfers
* differential, core 1, phase 1
reset
alter vclk dc=$&vddd_level
alter vpr1p acmag=1
alter vpr1n acmag=1
alter vpr1n acphase=180
ac dec 40 10k 10g
wrdata loop_dm_core1_phase1_v.dat v(a1p) v(b1p) i(vpr1p)
alter vpr1p acmag=0
alter vpr1n acmag=0

reset
alter vclk dc=$&vddd_level
alter ipr1p acmag=1
alter ipr1n acmag=1
alter ipr1n acphase=180
ac dec 40 10k 10g
wrdata loop_dm_core1_phase1_i.dat v(a1p) v(b1p) i(vpr1p)
alter ipr1p acmag=0
alter ipr1n acmag=0

* differential, core 2, phase 1
reset
alter vclk dc=$&vddd_level
alter vpr2p acmag=1
alter vpr2n acmag=1
alter vpr2n acphase=180
ac dec 40 10k 10g
wrdata loop_dm_core2_phase1_v.dat v(a2p) v(b2p) i(vpr2p)
alter vpr2p acmag=0
alter vpr2n acmag=0

reset
alter vclk dc=$&vddd_level
alter ipr2p acmag=1
alter ipr2n acmag=1
alter ipr2n acphase=180
ac dec 40 10k 10g
wrdata loop_dm_core2_phase1_i.dat v(a2p) v(b2p) i(vpr2p)
alter ipr2p acmag=0
alter ipr2n acmag=0

* common mode, core 1, phase 1
reset
alter vclk dc=$&vddd_level
alter vpr1p acmag=1
alter vpr1n acmag=1
alter vpr1n acphase=0
ac dec 40 10k 10g
wrdata loop_cm_core1_phase1_v.dat v(a1p) v(b1p) i(vpr1p)
alter vpr1p acmag=0
alter vpr1n acmag=0

reset
alter vclk dc=$&vddd_level
alter ipr1p acmag=1
alter ipr1n acmag=1
alter ipr1n acphase=0
ac dec 40 10k 10g
wrdata loop_cm_core1_phase1_i.dat v(a1p) v(b1p) i(vpr1p)
alter ipr1p acmag=0
alter ipr1n acmag=0
.endc
.end
