* core loop: one core at the lower phase's feedback factor, Tian probe at its outputs
.option method=gear reltol=1e-4

vdda VDDA 0 {vdd}
x1 SUMP SUMN AP AN VCMO VCMI VDDA 0 core

* Tian probes, from the core side a to the network side b
vprp BP AP dc 0 ac 0
vprn BN AN dc 0 ac 0
iprp 0 AP dc 0 ac 0
iprn 0 AN dc 0 ac 0

* Capacitors of core 1 in phase 2, from ip/swcap.sp with 98.5 fF a unit plate and
* 25.3 fF for the 4.05 um plate. C_I is 17 units. The summing node carries K4
* (12 units and a small plate, with 5 fF on its top plate), K6 (3 units and a
* small plate), K2 (3 units) and 10 fF of wire, 1838 fF in all, so beta is 0.46
* with the OTA's own input capacitance.
cfbp BP SUMN 1674.5f
cfbn BN SUMP 1674.5f
csump SUMP 0 1838.5f
csumn SUMN 0 1838.5f

* K5 samples the outputs in phase 2 (13 units) with its 38 fF bottom plate and
* 50 fF of C_I's bottom plate
clp BP 0 1368.5f
cln BN 0 1368.5f

* Bench DC servo: the summing nodes are held at VCMI in common mode and driven
* with minus the output difference through 1 Gohm, so the input offset cannot
* rail the outputs. Its pole is near 40 Hz, far below the loop's crossing.
esp SRVP VCMI BN BP 0.5
esn SRVN VCMI BP BN 0.5
rsp SRVP SUMP 1g
rsn SRVN SUMN 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vout_diff_mv = (v(AP) - v(AN))*1e3
let cm_offset_mv = ((v(AP) + v(AN))/2 - v(VCMO))*1e3
print vout_diff_mv cm_offset_mv

* Each analysis starts from reset, as in the filter's loop bench.
reset
alter vprp acmag=1
alter vprn acmag=1
alter vprn acphase=180
ac dec 40 10k 10g
wrdata coreloop_dm_v.dat v(ap) v(bp) i(vprp)
alter vprp acmag=0
alter vprn acmag=0

reset
alter iprp acmag=1
alter iprn acmag=1
alter iprn acphase=180
ac dec 40 10k 10g
wrdata coreloop_dm_i.dat v(ap) v(bp) i(vprp)
alter iprp acmag=0
alter iprn acmag=0
.endc
.end
