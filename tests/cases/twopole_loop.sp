* two-pole loop with a known phase margin, for the loop post-script
.param vdm=1 idm=0
gdrv a 0 x 0 {gm}
r1 a 0 {r1}
c1 a 0 {c1}
vpr b a dc 0 ac {vdm}
ipr 0 a dc 0 ac {idm}
r2 b x {r2}
c2 x 0 {c2}
.param gm=10m r1=100k c1=1p r2=10k c2=0.5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 200 1k 100g
wrdata loop_test_v.dat v(a) v(b) i(vpr)
alter vpr acmag=0
alter ipr acmag=1
ac dec 200 1k 100g
wrdata loop_test_i.dat v(a) v(b) i(vpr)
.endc
.end
