* continuous-time CMFB with pseudodifferential sensing
.subckt cmfb OUTP OUTN VCMR CMC VBP VBNB VDDA VSS

* sense pair on the outputs, reference pair on VCMR
xms1 SENSE OUTP VSS VSS sg13_lv_nmos w=2u l=4u $ W/L 1/2 for overdrive at ss 0 C and 0.55 V; 8 um2 against Vth mismatch
xms2 SENSE OUTN VSS VSS sg13_lv_nmos w=2u l=4u $ same
xmr1 REF VCMR VSS VSS sg13_lv_nmos w=2u l=4u   $ matches the sense pair
xmr2 REF VCMR VSS VSS sg13_lv_nmos w=2u l=4u   $ same

* PMOS diodes and mirrors
* Both pairs see a diode drain and both mirror outputs see matched drains, so
* VDDA ripple and drain-voltage errors cancel in the difference at CMC.
xmpa SENSE SENSE VDDA VDDA sg13_lv_pmos w=8u l=0.5u $ 17 uA; 4 um2 for matching, with the 128 fF feedforward caps below
xmpr REF REF VDDA VDDA sg13_lv_pmos w=8u l=0.5u     $ same
xmpas CMC SENSE VDDA VDDA sg13_lv_pmos w=8u l=0.5u  $ 1:1
xmprs NRD REF VDDA VDDA sg13_lv_pmos w=8u l=0.5u    $ 1:1

* reference current subtracted at CMC
xmnr NRD NRD VSS VSS sg13_lv_nmos w=4u l=2u     $ 8 um2, was the largest mismatch term at 0.52 um2; NRD 0.43 to 0.48 V, near CMC
xmnrs CMC NRD VSS VSS sg13_lv_nmos w=4u l=2u    $ 1:1

* offset current and output diode
xmp0 CMC VBP VDDA VDDA sg13_lv_pmos w=7u l=1u    $ 7 uA, the nominal share of xmn0
xmnx CMC VBNB CMX VSS sg13_lv_nmos w=5u l=1u     $ replica cascode, gives xmn0 the drain voltage of the sinks
xmn0 CMX CMC VSS VSS sg13_lv_nmos w=1.75u l=0.13u $ 1:43 to the CMC sinks in the OTA

* feedforward around the mirror poles
* With the larger matching devices the CM phase margin at typical was 59.8
* degrees with 100 fF here and is 66.8 degrees with 128 fF (loop bench).
xcfp CMC OUTP cap_cmim w=9.2u l=9.2u  $ 128 fF, top plate on CMC
xcfn CMC OUTN cap_cmim w=9.2u l=9.2u  $ same
.ends
