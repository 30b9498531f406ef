* continuous-time CMFB with pseudodifferential sensing
.subckt cmfb OUTP OUTN VCMR CMC VBP VBNB VDDA VSS

* sense pair on the outputs, reference pair on VCMR
* Each device has its own source resistor. The degeneration cuts the square-law
* common-mode shift at 0.6 Vppd from 36.6 to 10.6 mV at typical (cmshift bench),
* and the doubled current keeps the loop transconductance that sets the CM offset.
xms1 SENSE OUTP SS1 VSS sg13_lv_nmos w=8u l=2.5u ng=2 $ W/L 3.2 at 18 uA, Vgt 0.15 V at ss 0 C above the source drop; 20 um2 against Vth mismatch
xms2 SENSE OUTN SS2 VSS sg13_lv_nmos w=8u l=2.5u ng=2 $ same
xmr1 REF VCMR SR1 VSS sg13_lv_nmos w=8u l=2.5u ng=2   $ matches the sense pair
xmr2 REF VCMR SR2 VSS sg13_lv_nmos w=8u l=2.5u ng=2   $ same
xrs1 SS1 VSS VSS rppd w=1u l=30u $ 7.8 kohm, gm R 1.4 at typ; 0.14 V drop at 18 uA
xrs2 SS2 VSS VSS rppd w=1u l=30u $ same
xrr1 SR1 VSS VSS rppd w=1u l=30u $ matches the sense resistors
xrr2 SR2 VSS VSS rppd w=1u l=30u $ same

* PMOS diodes and mirrors
* Both pairs see a diode drain and both mirror outputs see matched drains, so
* VDDA ripple and drain-voltage errors cancel in the difference at CMC.
xmpa SENSE SENSE VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=4 $ 36 uA; 8 um2 for matching, 4 um fingers
xmpr REF REF VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=4     $ same
xmpas CMC SENSE VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=4  $ 1:1
xmprs NRD REF VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=4    $ 1:1

* reference current subtracted at CMC
xmnr NRD NRD VSS VSS sg13_lv_nmos w=8u l=2u ng=2   $ 16 um2, was the largest mismatch term at 0.52 um2; NRD near CMC
xmnrs CMC NRD VSS VSS sg13_lv_nmos w=8u l=2u ng=2  $ 1:1

* offset current and output diode
xmp0 CMC VBP VDDA VDDA sg13_lv_pmos w=7u l=1u    $ 7 uA, the nominal share of xmn0
xmnx CMC VBNB CMX VSS sg13_lv_nmos w=5u l=1u     $ replica cascode, gives xmn0 the drain voltage of the sinks
xmn0 CMX CMC VSS VSS sg13_lv_nmos w=1.75u l=0.13u $ 1:43 to the CMC sinks in the OTA

* feedforward around the mirror poles
* With the degenerated sense pair at twice the current the CM phase margin at
* typical was 61.5 degrees with 128 fF here and is 74.5 degrees with 200 fF
* (loop bench).
xcfp CMC OUTP cap_cmim w=11.5u l=11.5u $ 200 fF, top plate on CMC
xcfn CMC OUTN cap_cmim w=11.5u l=11.5u $ same
.ends
