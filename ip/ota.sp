* folded-cascode OTA with boosted NMOS cascodes
.subckt ota INP INN OUTP OUTN CMC IBP1 IBP2 IBN1 IBN2 VDDA VSS

* Every large device is split into fingers of 5 um or less. The kit's PMOS model
* loses current on wide fingers (one 40 um finger carries a twelfth of the current
* per micron of a 10 um one at tt), and the sizing tables were made at 5 um.

* bias diodes
xmbp  IBN1 IBN1 VDDA VDDA sg13_lv_pmos w=10u l=1u ng=2  $ unit PMOS source, gm/ID 11 at 10 uA
xmbpc IBN2 IBN2 VDDA VDDA sg13_lv_pmos w=1.5u l=1u     $ VSG 0.74 V at tt, leaves 0.22 V across the loads
xmbnc IBP2 IBP2 VSS VSS sg13_lv_nmos w=0.6u l=1u       $ 17 uA/um, about 0.2 V above the 2 uA/um cascodes
xmbnx IBP1 IBP2 BNX VSS sg13_lv_nmos w=5u l=1u         $ replica cascode, holds BNX near the folding nodes
xmbn  BNX IBP1 VSS VSS sg13_lv_nmos w=5u l=0.5u        $ unit sink, gm/ID 17 at 10 uA

* tail
xmt TAIL IBN1 VDDA VDDA sg13_lv_pmos w=360u l=1u ng=72 $ 36 units, 360 uA

* input pair, each side one device of five 30 um units (30 fingers); one
* device costs one model evaluation in place of five
xm1 FOLDN INP TAIL TAIL sg13_lv_pmos w=150u l=0.18u ng=30 $ gm/ID 20 at 36 uA a unit at ss (pmos_ss L=0.18)
xm2 FOLDP INN TAIL TAIL sg13_lv_pmos w=150u l=0.18u ng=30 $ same

* folding sinks
xm3p FOLDP IBP1 VSS VSS sg13_lv_nmos w=105u l=0.5u ng=21    $ 21 units, 210 uA, Vdsat 0.12 V
xm3n FOLDN IBP1 VSS VSS sg13_lv_nmos w=105u l=0.5u ng=21    $ same
xm4p FOLDP CMC VSS VSS sg13_lv_nmos w=47.5u l=0.13u ng=19  $ 190 uA from the CMFB, short for a fast CMC node
xm4n FOLDN CMC VSS VSS sg13_lv_nmos w=47.5u l=0.13u ng=19  $ same

* NMOS cascodes
xm5p OUTP GATEP FOLDP VSS sg13_lv_nmos w=40u l=0.35u ng=8 $ gm/ID 14 at 210 uA (nmos_ss L=0.35)
xm5n OUTN GATEN FOLDN VSS sg13_lv_nmos w=40u l=0.35u ng=8 $ same

* cascode boosters
* The NMOS gm/gds here is only 15 to 25, so each cascode gate is driven by a
* follower and a cascoded common-source stage. FOLD settles at VGS(xmg) minus
* VSG(xmf), 0.18 V at ss and 0.22 V at ff.
xmfp SHIFTP FOLDP VSS SHIFTP sg13_lv_pmos w=6u l=0.13u ng=2 $ follower, gm/ID 22 at 5 uA, own well
xmfn SHIFTN FOLDN VSS SHIFTN sg13_lv_pmos w=6u l=0.13u ng=2 $ same
xmsp SHIFTP IBN1 VDDA VDDA sg13_lv_pmos w=5u l=1u          $ 5 uA
xmsn SHIFTN IBN1 VDDA VDDA sg13_lv_pmos w=5u l=1u          $ same
xmgp BOOSTP SHIFTP VSS VSS sg13_lv_nmos w=1.4u l=0.13u     $ gm/ID 11 at 20 uA, sets the FOLD level
xmgn BOOSTN SHIFTN VSS VSS sg13_lv_nmos w=1.4u l=0.13u     $ same
xmcp GATEP IBP2 BOOSTP VSS sg13_lv_nmos w=10u l=1u         $ 2 uA/um, keeps 0.2 V on xmg
xmcn GATEN IBP2 BOOSTN VSS sg13_lv_nmos w=10u l=1u         $ same
xmlp GATEP IBN1 VDDA VDDA sg13_lv_pmos w=20u l=1u ng=4     $ 20 uA load, booster gain about 30
xmln GATEN IBN1 VDDA VDDA sg13_lv_pmos w=20u l=1u ng=4     $ same

* PMOS loads
xm6p LOADP IBN1 VDDA VDDA sg13_lv_pmos w=220u l=1u ng=44   $ 22 units, 220 uA, 0.61 of the tail
xm6n LOADN IBN1 VDDA VDDA sg13_lv_pmos w=220u l=1u ng=44   $ same
xm7p OUTP IBN2 LOADP VDDA sg13_lv_pmos w=125u l=0.35u ng=25 $ gm/ID 14 at 210 uA (pmos_ss L=0.35)
xm7n OUTN IBN2 LOADN VDDA sg13_lv_pmos w=125u l=0.35u ng=25 $ same
.ends
