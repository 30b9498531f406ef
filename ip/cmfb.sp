* continuous-time CMFB with pseudodifferential sensing
.subckt cmfb OUTP OUTN VCMR CMC VBP VBNB VDDA VSS

* sense pair on the outputs, reference pair on VCMR
xms1 SENSE OUTP VSS VSS sg13_lv_nmos w=1u l=2u $ Vth 0.27 V at ss (nmos_ss L=2), 0.28 V overdrive at 0.55 V
xms2 SENSE OUTN VSS VSS sg13_lv_nmos w=1u l=2u $ same
xmr1 REF VCMR VSS VSS sg13_lv_nmos w=1u l=2u   $ matches the sense pair
xmr2 REF VCMR VSS VSS sg13_lv_nmos w=1u l=2u   $ same

* PMOS diodes and mirrors
* Both pairs see a diode drain and both mirror outputs see matched drains, so
* VDDA ripple and drain-voltage errors cancel in the difference at CMC.
xmpa SENSE SENSE VDDA VDDA sg13_lv_pmos w=5u l=0.25u $ gm/ID 11 at 17 uA
xmpr REF REF VDDA VDDA sg13_lv_pmos w=5u l=0.25u     $ same
xmpas CMC SENSE VDDA VDDA sg13_lv_pmos w=5u l=0.25u  $ 1:1
xmprs NRD REF VDDA VDDA sg13_lv_pmos w=5u l=0.25u    $ 1:1

* reference current subtracted at CMC
xmnr NRD NRD VSS VSS sg13_lv_nmos w=4u l=0.13u   $ near the density of xmn0, so NRD sits near CMC
xmnrs CMC NRD VSS VSS sg13_lv_nmos w=4u l=0.13u  $ 1:1

* offset current and output diode
xmp0 CMC VBP VDDA VDDA sg13_lv_pmos w=7u l=1u    $ 7 uA, the nominal share of xmn0
xmnx CMC VBNB CMX VSS sg13_lv_nmos w=5u l=1u     $ replica cascode, gives xmn0 the drain voltage of the sinks
xmn0 CMX CMC VSS VSS sg13_lv_nmos w=1.75u l=0.13u $ 1:43 to the CMC sinks in the OTA

* feedforward around the mirror poles
* These caps lift the CM phase margin from about 52 to 65 degrees at ff.
xcfp CMC OUTP cap_cmim w=8.1u l=8.1u  $ 100 fF, top plate on CMC
xcfn CMC OUTN cap_cmim w=8.1u l=8.1u  $ same
.ends
