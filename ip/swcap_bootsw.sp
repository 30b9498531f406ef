* suitebiquad bootstrapped plate switch

* Bootstrapped NMOS for the signal plates. A full VDDD boost on a 0.69 V
* plate would put the gate near 2 V at the fast corner, so xdivide shares the
* boot charge with VSS and the gate stays near 1.6 V. The boost is then about
* 0.71 V at slow and 0.90 V at fast. The PMOS wells sit on boot_top, which
* dips up to 0.18 V below VDDD for a fraction of a nanosecond at each edge.
.subckt swcap_bootsw PLATE SIG PHIB VDDD VSS

* switch and bottom-plate follower
xmain PLATE gate SIG VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ 236 ohm at ss 0 C and 0.69 V with a 0.71 V boost
xfollow boot_bottom gate SIG VSS sg13_lv_nmos w=2u l=0.13u $ carries the boot capacitor in well under 1 ns

* boot capacitor and boost divider
xboot boot_top boot_bottom cap_cmim w=14u l=14u $ 296 fF, about four times the gate node
xdivide gate VSS cap_cmim w=6.5u l=6.5u $ 64 fF, sets a 1.60 V peak gate at ff 1.32 V
cboot_bottom boot_bottom VSS 9f $ estimated wire load, 3 % bottom plate
cgate gate VSS 2f $ estimated wire load
cboot_top boot_top VSS 2f $ estimated wire load

* recharge from VDDD while off
xcharge boot_top gate VDDD boot_top sg13_lv_pmos w=4u l=0.13u $ holds boot_top near VDDD while xclear_bottom pulls
xclear_bottom boot_bottom gate_bar VSS VSS sg13_lv_nmos w=1u l=0.13u $ a quarter of xcharge, to limit the boot_top dip

* connect boot_top to the gate while on
xconnect gate PHIB boot_top boot_top sg13_lv_pmos w=2u l=0.13u $ gate settles in about 1 ns at ss

* gate discharge
* xclear_cascode keeps the boosted gate voltage off xclear.
xclear_cascode gate VDDD clear_mid VSS sg13_lv_nmos w=1u l=0.13u $ gate to VSS in about 1 ns at ss
xclear clear_mid PHIB VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as the cascode

* gate sense
* boot_bottom is cleared only once the gate is low, so that SIG is never
* pulled towards VSS through the switch at turn-off.
xsense_p gate_bar gate VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u $ minimum load on the gate
xsense_n gate_bar gate VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum load on the gate

.ends swcap_bootsw
