* core DC transfer: differential output and common mode against the input
vdd VDDA 0 {vdd}
x1 SUMP SUMN OUTP OUTN VCMO VCMI VDDA 0 core

* integrating capacitors and next-stage load, open at DC
cfbp OUTP SUMN 1674.5f
cfbn OUTN SUMP 1674.5f
clp OUTP 0 1368.5f
cln OUTN 0 1368.5f

* Bench servo for the operating point only: with gain 0.5 on each side the core
* runs as a unity-gain buffer, so the summing nodes settle at the input offset.
* The sweep then turns the servo off and steps the input about that offset.
vdiff DIFF 0 dc 0
esp SUMP SRVP DIFF 0 0.5
esn SUMN SRVN DIFF 0 -0.5
efp SRVP VCMI OUTN OUTP 0.5
efn SRVN VCMI OUTP OUTN 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let offset = v(SUMP) - v(SUMN)
let offset_uv = offset*1e6
print offset_uv
alter efp gain=0
alter efn gain=0
let start = offset - 1.5m
let stop = offset + 1.5m
dc vdiff $&start $&stop 1u
let vd = v(OUTP) - v(OUTN)
let vcm = (v(OUTP) + v(OUTN))/2 - v(VCMO)
let vx = v(SUMP) - v(SUMN)
wrdata core_transfer.dat vx vd vcm
.endc
.end
