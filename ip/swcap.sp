* suitebiquad switched-capacitor network

.include swcap_bootsw.sp

.subckt swcap INP INN S1P S1N V1P V1N S2P S2N OUTP OUTN VCMO1 VCMI1 VCMO2 VCMI2
+ PHI1 PHI1D PHI2 PHI2D PHI1B PHI1DB PHI2B PHI2DB RST RSTB VDDD VSS

* Every plate is a square cap_cmim of 8.05 um (98.5 fF) except xc4p_f,
* xc4n_f, xc6p_f and xc6n_f, which are 4.05 um. The ratios are predistorted
* for a 1.0 % higher centre (sizing/caps.py). sizing/caps.py chose the counts and reads them
* back from this file, so keep the instance names.

* PHI1D, PHI2D, PHI1B and PHI2B are not used. The bootstrap cells run from the
* delayed complements alone, and the summing-node switches need no PMOS.

* core 1 integrating capacitors, 17 units
xci1p_u1 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u2 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u3 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u4 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u5 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u6 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u7 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u8 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u9 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u10 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u11 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u12 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u13 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u14 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u15 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u16 s1n v1p cap_cmim w=8.05u l=8.05u
xci1p_u17 s1n v1p cap_cmim w=8.05u l=8.05u

xci1n_u1 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u2 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u3 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u4 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u5 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u6 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u7 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u8 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u9 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u10 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u11 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u12 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u13 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u14 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u15 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u16 s1p v1n cap_cmim w=8.05u l=8.05u
xci1n_u17 s1p v1n cap_cmim w=8.05u l=8.05u

* core 2 integrating capacitors, 17 units
xci2p_u1 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u2 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u3 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u4 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u5 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u6 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u7 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u8 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u9 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u10 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u11 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u12 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u13 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u14 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u15 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u16 s2n outp cap_cmim w=8.05u l=8.05u
xci2p_u17 s2n outp cap_cmim w=8.05u l=8.05u

xci2n_u1 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u2 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u3 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u4 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u5 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u6 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u7 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u8 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u9 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u10 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u11 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u12 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u13 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u14 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u15 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u16 s2p outn cap_cmim w=8.05u l=8.05u
xci2n_u17 s2p outn cap_cmim w=8.05u l=8.05u

* K2 input branch, 3 units
xc2p_u1 s1n inp cap_cmim w=8.05u l=8.05u
xc2p_u2 s1n inp cap_cmim w=8.05u l=8.05u
xc2p_u3 s1n inp cap_cmim w=8.05u l=8.05u

xc2n_u1 s1p inn cap_cmim w=8.05u l=8.05u
xc2n_u2 s1p inn cap_cmim w=8.05u l=8.05u
xc2n_u3 s1p inn cap_cmim w=8.05u l=8.05u

* K6 damping branch, 3 units and one 4.05 um plate
xc6p_u1 s1p outp cap_cmim w=8.05u l=8.05u
xc6p_u2 s1p outp cap_cmim w=8.05u l=8.05u
xc6p_u3 s1p outp cap_cmim w=8.05u l=8.05u
xc6p_f s1p outp cap_cmim w=4.05u l=4.05u

xc6n_u1 s1n outn cap_cmim w=8.05u l=8.05u
xc6n_u2 s1n outn cap_cmim w=8.05u l=8.05u
xc6n_u3 s1n outn cap_cmim w=8.05u l=8.05u
xc6n_f s1n outn cap_cmim w=4.05u l=4.05u

* K4 branch, 12 units and one 4.05 um plate
xc4p_u1 t4p b4p cap_cmim w=8.05u l=8.05u
xc4p_u2 t4p b4p cap_cmim w=8.05u l=8.05u
xc4p_u3 t4p b4p cap_cmim w=8.05u l=8.05u
xc4p_u4 t4p b4p cap_cmim w=8.05u l=8.05u
xc4p_u5 t4p b4p cap_cmim w=8.05u l=8.05u
xc4p_u6 t4p b4p cap_cmim w=8.05u l=8.05u
xc4p_u7 t4p b4p cap_cmim w=8.05u l=8.05u
xc4p_u8 t4p b4p cap_cmim w=8.05u l=8.05u
xc4p_u9 t4p b4p cap_cmim w=8.05u l=8.05u
xc4p_u10 t4p b4p cap_cmim w=8.05u l=8.05u
xc4p_u11 t4p b4p cap_cmim w=8.05u l=8.05u
xc4p_u12 t4p b4p cap_cmim w=8.05u l=8.05u
xc4p_f t4p b4p cap_cmim w=4.05u l=4.05u

xc4n_u1 t4n b4n cap_cmim w=8.05u l=8.05u
xc4n_u2 t4n b4n cap_cmim w=8.05u l=8.05u
xc4n_u3 t4n b4n cap_cmim w=8.05u l=8.05u
xc4n_u4 t4n b4n cap_cmim w=8.05u l=8.05u
xc4n_u5 t4n b4n cap_cmim w=8.05u l=8.05u
xc4n_u6 t4n b4n cap_cmim w=8.05u l=8.05u
xc4n_u7 t4n b4n cap_cmim w=8.05u l=8.05u
xc4n_u8 t4n b4n cap_cmim w=8.05u l=8.05u
xc4n_u9 t4n b4n cap_cmim w=8.05u l=8.05u
xc4n_u10 t4n b4n cap_cmim w=8.05u l=8.05u
xc4n_u11 t4n b4n cap_cmim w=8.05u l=8.05u
xc4n_u12 t4n b4n cap_cmim w=8.05u l=8.05u
xc4n_f t4n b4n cap_cmim w=4.05u l=4.05u

* K5 branch, 13 units
xc5p_u1 t5p b5p cap_cmim w=8.05u l=8.05u
xc5p_u2 t5p b5p cap_cmim w=8.05u l=8.05u
xc5p_u3 t5p b5p cap_cmim w=8.05u l=8.05u
xc5p_u4 t5p b5p cap_cmim w=8.05u l=8.05u
xc5p_u5 t5p b5p cap_cmim w=8.05u l=8.05u
xc5p_u6 t5p b5p cap_cmim w=8.05u l=8.05u
xc5p_u7 t5p b5p cap_cmim w=8.05u l=8.05u
xc5p_u8 t5p b5p cap_cmim w=8.05u l=8.05u
xc5p_u9 t5p b5p cap_cmim w=8.05u l=8.05u
xc5p_u10 t5p b5p cap_cmim w=8.05u l=8.05u
xc5p_u11 t5p b5p cap_cmim w=8.05u l=8.05u
xc5p_u12 t5p b5p cap_cmim w=8.05u l=8.05u
xc5p_u13 t5p b5p cap_cmim w=8.05u l=8.05u

xc5n_u1 t5n b5n cap_cmim w=8.05u l=8.05u
xc5n_u2 t5n b5n cap_cmim w=8.05u l=8.05u
xc5n_u3 t5n b5n cap_cmim w=8.05u l=8.05u
xc5n_u4 t5n b5n cap_cmim w=8.05u l=8.05u
xc5n_u5 t5n b5n cap_cmim w=8.05u l=8.05u
xc5n_u6 t5n b5n cap_cmim w=8.05u l=8.05u
xc5n_u7 t5n b5n cap_cmim w=8.05u l=8.05u
xc5n_u8 t5n b5n cap_cmim w=8.05u l=8.05u
xc5n_u9 t5n b5n cap_cmim w=8.05u l=8.05u
xc5n_u10 t5n b5n cap_cmim w=8.05u l=8.05u
xc5n_u11 t5n b5n cap_cmim w=8.05u l=8.05u
xc5n_u12 t5n b5n cap_cmim w=8.05u l=8.05u
xc5n_u13 t5n b5n cap_cmim w=8.05u l=8.05u

* summing-node wire loads
cs1p S1P VSS 10f $ estimated wire load
cs1n S1N VSS 10f $ estimated wire load
cs2p S2P VSS 10f $ estimated wire load
cs2n S2N VSS 10f $ estimated wire load
ct4p t4p VSS 5f $ estimated wire load
ct4n t4n VSS 5f $ estimated wire load
ct5p t5p VSS 5f $ estimated wire load
ct5n t5n VSS 5f $ estimated wire load

* bottom-plate parasitics, 3 % of each branch
cci1p V1P VSS 50f $ estimated wire load
cci1n V1N VSS 50f $ estimated wire load
cci2p OUTP VSS 50f $ estimated wire load
cci2n OUTN VSS 50f $ estimated wire load
cc2p INP VSS 9f $ estimated wire load
cc2n INN VSS 9f $ estimated wire load
cc6p OUTP VSS 10f $ estimated wire load
cc6n OUTN VSS 10f $ estimated wire load
cc4p b4p VSS 35f $ estimated wire load
cc4n b4n VSS 35f $ estimated wire load
cc5p b5p VSS 38f $ estimated wire load
cc5n b5n VSS 38f $ estimated wire load

* K4 summing-node switches
xs4p_rest t4p PHI1 VCMI1 VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 170 ohm at ss 0 C, 0.25 V
xs4n_rest t4n PHI1 VCMI1 VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 170 ohm at ss 0 C, 0.25 V
xs4p_transfer t4p PHI2 S1P VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 170 ohm at ss 0 C, 0.25 V
xs4n_transfer t4n PHI2 S1N VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 170 ohm at ss 0 C, 0.25 V

* K4 signal-plate switches
* K4 rests on core 2's VCMO because it samples core 2's outputs. A plate reference
* from the other core would move the summing nodes by the two cores' VCMO mismatch.
xb4p_rest b4p VCMO2 PHI1DB VDDD VSS swcap_bootsw
xb4n_rest b4n VCMO2 PHI1DB VDDD VSS swcap_bootsw
xb4p_sample b4p OUTP PHI2DB VDDD VSS swcap_bootsw
xb4n_sample b4n OUTN PHI2DB VDDD VSS swcap_bootsw

* K5 summing-node switches
xs5p_rest t5p PHI2 VCMI2 VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 170 ohm at ss 0 C, 0.25 V
xs5n_rest t5n PHI2 VCMI2 VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 170 ohm at ss 0 C, 0.25 V
xs5p_transfer t5p PHI1 S2P VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 170 ohm at ss 0 C, 0.25 V
xs5n_transfer t5n PHI1 S2N VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 170 ohm at ss 0 C, 0.25 V

* K5 signal-plate switches
xb5p_sample b5p V1P PHI2DB VDDD VSS swcap_bootsw
xb5n_sample b5n V1N PHI2DB VDDD VSS swcap_bootsw
xb5p_rest b5p VCMO1 PHI1DB VDDD VSS swcap_bootsw
xb5n_rest b5n VCMO1 PHI1DB VDDD VSS swcap_bootsw

* reset
* The outputs are shorted, not the integrating capacitors, so that each CMFB
* charges C_I to VCMO minus VCMI while RST is high.
* The output shorts are sized against the OTA offset current, so that reset leaves
* a few mV of differential charge on C_I instead of tens of mV.
xr1p S1P RST VCMI1 VSS sg13_lv_nmos w=2u l=0.13u $ about 1 kohm at ss 0 C, 0.25 V
xr1n S1N RST VCMI1 VSS sg13_lv_nmos w=2u l=0.13u $ about 1 kohm at ss 0 C, 0.25 V
xr2p S2P RST VCMI2 VSS sg13_lv_nmos w=2u l=0.13u $ about 1 kohm at ss 0 C, 0.25 V
xr2n S2N RST VCMI2 VSS sg13_lv_nmos w=2u l=0.13u $ about 1 kohm at ss 0 C, 0.25 V
xr1_n V1P RST V1N VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ 0.7 kohm with xr1_p at ss 0 C, 0.55 V
xr1_p V1P RSTB V1N VDDD sg13_lv_pmos w=40u l=0.13u ng=8 $ 0.7 kohm with xr1_n at ss 0 C, 0.55 V
xr2_n OUTP RST OUTN VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ 0.7 kohm with xr2_p at ss 0 C, 0.55 V
xr2_p OUTP RSTB OUTN VDDD sg13_lv_pmos w=40u l=0.13u ng=8 $ 0.7 kohm with xr2_n at ss 0 C, 0.55 V

.ends swcap
