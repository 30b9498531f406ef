* bias generator with start-up, output mirrors and the VCMR, VCMO and VCMI references
.subckt bias IBP1 IBP2 IBN1 IBN2 VCMR VCMO VCMI VDDA VSS

* beta multiplier, 2.7 uA per branch
xm1 vbn vbn VSS VSS sg13_lv_nmos w=10u l=2u $ unit NMOS, weak inversion at 2.7 uA, vbn 0.22 V
xm1c vbnx vbnx vbn VSS sg13_lv_nmos w=2u l=2u $ 5x density lifts vbnx so xm2 keeps 0.26 V of VDS
xm2 n2 vbn ns VSS sg13_lv_nmos w=80u l=2u ng=8 $ K = 8, 71 mV across xrs
* xrs is rsil because its +3100 ppm/K nearly cancels the PTAT rise of the current.
* Over rppd the outputs fell to 8 uA at slow and rose to 13.6 uA at fast.
xm2c vbp vbnx n2 VSS sg13_lv_nmos w=10u l=2u $ single unit on purpose, see below
xrs ns VSS VSS rsil w=0.5u l=1945u $ about 26.7 kohm for 2.7 uA at typ
xm4 vbp vbp VDDA VDDA sg13_lv_pmos w=4u l=2u $ unit PMOS, 2.7 uA, VSG 0.51 V
xm3 n3 vbp VDDA VDDA sg13_lv_pmos w=4u l=2u $ unit PMOS
xm3c vbnx vbpc n3 VDDA sg13_lv_pmos w=4u l=1u $ cascode, 0.28 V left for xm3
* A wide xm2c puts its drain junction on vbp, and the current it draws there at 1 MHz
* triples the ripple on every output, so xm2c stays one unit wide.
xcbp vbp VDDA cap_cmim w=20u l=20u $ 0.6 pF, vbp rides on VDDA
xcbn vbn VSS cap_cmim w=20u l=20u $ 0.6 pF, vbn stays on VSS
* Both caps hold the core in its zero-current state through a supply ramp, so the
* start-up below is what brings it up.

* gate line filters
xrfp vbp vbpf VSS rhigh w=0.5u l=34u $ about 100 kohm, pole near 1 MHz with the gate load
* The drawn vbpf has about 30 fF to quiet nets, and the stack current and the OTA's
* NMOS bias follow vbpf's error from VDDA, so xcfp is twice what the schematic needs.
xcfp vbpf VDDA cap_cmim w=35.4u l=35.4u $ 1.9 pF to VDDA
xrfn vbn vbnf VSS rhigh w=0.5u l=34u $ about 100 kohm
xcfn vbnf VSS cap_cmim w=25u l=25u $ 0.94 pF to VSS

* start-up
xms1 st VSS VDDA VDDA sg13_lv_pmos w=0.15u l=10u $ weak pull-up, 0.4 to 0.7 uA
xms2 st vbn VSS VSS sg13_lv_nmos w=10u l=2u $ unit NMOS, holds st near 10 mV once vbn is up
xms3 vbp st VSS VSS sg13_lv_nmos w=1u l=0.5u $ pulls vbp down while vbn is low
xms4 vbpc st VSS VSS sg13_lv_nmos w=1u l=0.5u $ opens the cascodes, which vbn alone cannot do
* The multiplier has to draw xcfp's charge through xrfp at power-up, which took
* bias start-up at slow from 1.5 to 2.5 us, so xms5 shorts xrfp until vbn is up.
xms5 vbpf st vbp VSS sg13_lv_nmos w=1u l=0.5u

* cascode biases
xmpc vbpc vbpc VDDA VDDA sg13_lv_pmos w=0.6u l=2u $ VSG 0.79 V, np1 0.28 V below VDDA
xmnpc vbpc vbn VSS VSS sg13_lv_nmos w=10u l=2u $ unit sink
xmpnc nnc vbp VDDA VDDA sg13_lv_pmos w=4u l=2u $ unit source
xmpncc vbnc vbpc nnc VDDA sg13_lv_pmos w=4u l=1u $ cascode
xmnc vbnc vbnc VSS VSS sg13_lv_nmos w=1u l=2u $ 10x density, nn1 at 0.18 V

* output currents, 10.7 uA each at typ
xmp1 np1 vbpf VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4 $ 4 units
xmp1c IBP1 vbpc np1 VDDA sg13_lv_pmos w=16u l=1u ng=4 $ cascode, 0.1 % change from 0.3 to 0.65 V out
xmp2 np2 vbpf VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4 $ 4 units
xmp2c IBP2 vbpc np2 VDDA sg13_lv_pmos w=16u l=1u ng=4 $ cascode
xmn1 nn1 vbnf VSS VSS sg13_lv_nmos w=40u l=2u ng=4 $ 4 units
xmn1c IBN1 vbnc nn1 VSS sg13_lv_nmos w=40u l=1u ng=4 $ cascode, 1.2 % lower at 0.28 V out at slow
xmn2 nn2 vbnf VSS VSS sg13_lv_nmos w=40u l=2u ng=4 $ 4 units
xmn2c IBN2 vbnc nn2 VSS sg13_lv_nmos w=40u l=1u ng=4 $ cascode

* reference stack, 2.7 uA
xmr nr vbpf VDDA VDDA sg13_lv_pmos w=4u l=2u $ unit source
xmrc vcmr_stack vbpc nr VDDA sg13_lv_pmos w=4u l=1u $ cascode
* The stack current is PTAT over rsil. About 45 % of each stack segment is rhigh,
* whose negative tempco and wide spread cancel the current's remaining rise at fast
* and fall at slow. The resistors are 1 um wide to halve their mismatch.
xra1 vcmr_stack na VSS rhigh w=1u l=35.1u $ 49.7 kohm
xra2 na vcmiref VSS rppd w=1u l=236.5u $ 61.5 kohm
xrb1 vcmiref nb VSS rhigh w=1u l=29.2u $ 41.4 kohm
xrb2 nb VSS VSS rppd w=1u l=196.9u $ 51.2 kohm, VCMI tap at 0.25 V
xcr vcmr_stack VSS cap_cmim w=42u l=42u $ 2.6 pF, 0.3 MHz ripple filter
xci vcmiref VSS cap_cmim w=25u l=25u $ 0.94 pF

* VCMR filter
* The stack current carries 0.07 % of the VDDA ripple at 1 MHz, and the CMFB
* forces the output common mode to VCMR. A second pole at 0.1 MHz removes most of
* that. What is left is the ripple that the CMFB's reference pair couples back
* from its diode drains, which is why the capacitor is large. The VCMO buffer
* takes vcmr_stack, because its own input pair couples as much again. The
* filter hangs from the buffered VCMO: charging the capacitor from the current-fed
* stack sagged VCMO and VCMI for microseconds after power-up.
* xrvf is rppd, whose spread over the corners is about a third of rhigh's. It is
* sized for the time constant that rhigh gave at slow, where start-up is longest,
* so the fast corner now keeps 1.6 times the attenuation that rhigh left it.
xrvf VCMO VCMR VSS rppd w=0.5u l=657u $ 0.33 Mohm at typ, no DC current
xcvf VCMR VSS cap_cmim w=64u l=64u $ 6 pF

* VCMO buffer
xmot vot vbn VSS VSS sg13_lv_nmos w=20u l=2u ng=2 $ 5 uA tail
xmoa vox vcmr_stack vot VSS sg13_lv_nmos w=20u l=2u $ 40 um2 for 0.6 mV sigma, weak inversion
xmob voy VCMO vot VSS sg13_lv_nmos w=20u l=2u $ matches xmoa
xmopa vox voy VDDA VDDA sg13_lv_pmos w=8u l=1u $ mirror load, 8 um2 for matching
xmopb voy voy VDDA VDDA sg13_lv_pmos w=8u l=1u $ mirror load
xmoo VCMO vox VDDA VDDA sg13_lv_pmos w=64u l=1u ng=8 $ 8x the load, 20 uA, no systematic offset
xmos nos vbn VSS VSS sg13_lv_nmos w=80u l=2u ng=8 $ 20 uA sink
xmosc VCMO vbnc nos VSS sg13_lv_nmos w=80u l=1u ng=8 $ cascode
xcoc vox voz cap_cmim w=14u l=14u $ 0.3 pF Miller
xroz voz VCMO VSS rppd w=0.5u l=60u $ 31 kohm, zero damps the peak above 10 MHz
xcod VCMO VSS cap_cmim w=50u l=50u $ 3.75 pF, takes the plate charge kicks

* VCMI buffer
xmit nit vbp VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 $ 5 uA tail
xmitc vit vbpc nit VDDA sg13_lv_pmos w=8u l=1u ng=2 $ cascode
xmia vix vcmiref vit VDDA sg13_lv_pmos w=20u l=2u $ PMOS pair for a 0.25 V input, 40 um2 for matching
xmib viy VCMI vit VDDA sg13_lv_pmos w=20u l=2u $ matches xmia
xmina vix viy VSS VSS sg13_lv_nmos w=4u l=2u $ mirror load, 8 um2 for 1.4 mV sigma
xminb viy viy VSS VSS sg13_lv_nmos w=4u l=2u $ mirror load
xmio VCMI vix VSS VSS sg13_lv_nmos w=32u l=2u ng=8 $ 8x the load, 20 uA
xmis nis vbp VDDA VDDA sg13_lv_pmos w=32u l=2u ng=8 $ 20 uA source
xmisc VCMI vbpc nis VDDA sg13_lv_pmos w=32u l=1u ng=8 $ cascode
xcic vix viz cap_cmim w=14u l=14u $ 0.3 pF Miller
xriz viz VCMI VSS rppd w=0.5u l=60u $ 31 kohm
xcid VCMI VSS cap_cmim w=50u l=50u $ 3.75 pF

* VCMR filter start-up
* xms6 shorts xrvf after power-up so that VCMR rises with VCMO. It is released
* by time, 2.5 to 6 us after a 10 ns ramp once the bias current has charged
* xcsd, because a device that senses VCMR couples its drain's ripple into the
* filter. In steady state hold sits at VSS, 0.55 V below the switch's source
* and drain.
xms6 VCMO hold VCMR VSS sg13_lv_nmos w=4u l=0.5u
xms7 delay vbp VDDA VDDA sg13_lv_pmos w=0.15u l=8u
xms8 hold delay VDDA VDDA sg13_lv_pmos w=1u l=1u
xms9 hold delay VSS VSS sg13_lv_nmos w=1u l=1u
xcsd delay VSS cap_cmim w=14u l=14u $ 0.29 pF

.ends bias
