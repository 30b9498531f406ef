* core settling: small steps at the three feedback factors, a large step and a common-mode step
vdd VDDA 0 {vdd}

* step timing, read back by the post-script
.param tsmall=1n tlarge=22n tcm=22n tstop=40n
.param small=20m large=0.6 istep=10u
.csparam tsmall={tsmall}
.csparam tlarge={tlarge}
.csparam tcm={tcm}
.csparam tstop={tstop}

* Capacitors from ip/swcap.sp, 98.5 fF a unit plate and 25.3 fF for the
* 4.05 um plate: C_I 17 units, K4 12 units and a small plate, K5 13 units,
* K6 3 units and a small plate, K2 3 units. Each plate source stands for the
* node that the branch sees in that phase.

* core 1 while K4 transfers (phase 2, beta about 0.46), loaded by K5 sampling
xa SAP SAN AP AN VCMOA VCMIA VDDA 0 core
cfbap AP SAN 1674.5f
cfban AN SAP 1674.5f
c4ap SAP P4AP 1207.3f
c4an SAN P4AN 1207.3f
c6ap SAP 0 320.8f
c6an SAN 0 320.8f
c2ap SAP 0 295.5f
c2an SAN 0 295.5f
cwap SAP 0 15f $ estimated wire load
cwan SAN 0 15f $ estimated wire load
clap AP 0 1368.5f
clan AN 0 1368.5f

* core 1 while K4 rests (phase 1, beta about 0.70), stepped through K6
xb SBP SBN BP BN VCMOB VCMIB VDDA 0 core
cfbbp BP SBN 1674.5f
cfbbn BN SBP 1674.5f
c6bp SBP P6BP 320.8f
c6bn SBN P6BN 320.8f
c2bp SBP 0 295.5f
c2bn SBN 0 295.5f
cwbp SBP 0 10f $ estimated wire load
cwbn SBN 0 10f $ estimated wire load
clbp BP 0 50f
clbn BN 0 50f

* core 2 while K5 transfers (phase 1, beta about 0.56), loaded by K6 into core 1
* and the next stage
xc SCP SCN CP CN VCMOC VCMIC VDDA 0 core
cfbcp CP SCN 1674.5f
cfbcn CN SCP 1674.5f
c5cp SCP P5CP 1280.5f
c5cn SCN P5CN 1280.5f
cwcp SCP 0 15f $ estimated wire load
cwcn SCN 0 15f $ estimated wire load
clcp CP 0 880.8f
clcn CN 0 880.8f

* plate steps about 0.55 V, each the wanted differential output step over its
* branch ratio (K4 0.721, K6 0.1916, K5 0.7647). Core A takes a small step and
* then a large one that makes the OTA slew.
vp4ap P4AP 0 pwl(0 0.55 {tsmall} 0.55 {tsmall + 20p} {0.55 + small / 2 / 0.721} {tlarge} {0.55 + small / 2 / 0.721} {tlarge + 20p} {0.55 + large / 2 / 0.721})
vp4an P4AN 0 pwl(0 0.55 {tsmall} 0.55 {tsmall + 20p} {0.55 - small / 2 / 0.721} {tlarge} {0.55 - small / 2 / 0.721} {tlarge + 20p} {0.55 - large / 2 / 0.721})
vp6bp P6BP 0 pwl(0 0.55 {tsmall} 0.55 {tsmall + 20p} {0.55 + small / 2 / 0.1916})
vp6bn P6BN 0 pwl(0 0.55 {tsmall} 0.55 {tsmall + 20p} {0.55 - small / 2 / 0.1916})
vp5cp P5CP 0 pwl(0 0.55 {tsmall} 0.55 {tsmall + 20p} {0.55 + small / 2 / 0.7647})
vp5cn P5CN 0 pwl(0 0.55 {tsmall} 0.55 {tsmall + 20p} {0.55 - small / 2 / 0.7647})

* 10 uA into each output of core B, 0.5 ns edge
ibcp 0 BP pwl(0 0 {tcm} 0 {tcm + 0.5n} {istep})
ibcn 0 BN pwl(0 0 {tcm} 0 {tcm + 0.5n} {istep})

* Bench DC servos: each summing node is held at VCMI in common mode and driven
* with minus half the output difference through 1 Gohm, so the input offset
* cannot rail the outputs. Their time constants are milliseconds.
esap SRVAP VCMIA AN AP 0.5
esan SRVAN VCMIA AP AN 0.5
rsap SRVAP SAP 1g
rsan SRVAN SAN 1g
esbp SRVBP VCMIB BN BP 0.5
esbn SRVBN VCMIB BP BN 0.5
rsbp SRVBP SBP 1g
rsbn SRVBN SBN 1g
escp SRVCP VCMIC CN CP 0.5
escn SRVCN VCMIC CP CN 0.5
rscp SRVCP SCP 1g
rscn SRVCN SCN 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "tsmall = $&tsmall" > params.txt
echo "tlarge = $&tlarge" >> params.txt
echo "tcm = $&tcm" >> params.txt
tran 10p $&tstop 0 20p
let da = v(AP) - v(AN)
let db = v(BP) - v(BN)
let dc = v(CP) - v(CN)
let cmb = (v(BP) + v(BN))/2
wrdata core_settle.dat da db dc cmb
.endc
.end
