clkgen non-overlap gaps, skew and reset release at 32 MHz

vsup vddd 0 {vddd}
.csparam vddd={vddd}

* 32 MHz clock through 50 ohm, reset released at 100 ns
vclk clks 0 pulse(0 {vddd} 5n 0.5n 0.5n 15.125n 31.25n)
rclk clks clk 50
vrst rstn 0 pwl(0 0 100n 0 100.5n {vddd})

xclk clk rstn phi1 phi1d phi2 phi2d phi1b phi1db phi2b phi2db rst rstb vddd 0 clkgen

* phase loads
cl1 phi1 0 0.3p
cl2 phi1d 0 0.3p
cl3 phi2 0 0.3p
cl4 phi2d 0 0.3p
cl5 phi1b 0 0.3p
cl6 phi1db 0 0.3p
cl7 phi2b 0 0.3p
cl8 phi2db 0 0.3p
cl9 rst 0 0.1p
cl10 rstb 0 0.1p

* one bootstrapped plate switch on each delayed complement, its signal at the
* top of the output swing and its plate on a K4-sized capacitor
vsig sig 0 0.69
xrest1 plate1 sig phi1db vddd 0 swcap_bootsw
cplate1 plate1 0 1.28p
xsample2 plate2 sig phi2db vddd 0 swcap_bootsw
cplate2 plate2 0 1.28p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(rstn) v(phi1) v(phi1d) v(phi2) v(phi2d) v(phi1db) v(phi2db) v(rst) i(vsup)
+ v(xrest1.gate) v(xsample2.gate) v(sig)
* Without a step limit ngspice holds the 20 ps print step as its largest step.
* 100 ps leaves the edges to the truncation error and moves no figure by more
* than 5 ps (doc/solver.rst).
tran 20p 412.5n 0 100p
let half = vddd/2
let low = 0.2*vddd
let high = 0.8*vddd

* reset: phase 1 held, phase 2 off, release on the second CLK edge
meas tran phi1_reset_min min v(phi1) from=20n to=100n
meas tran phi2_reset_max max v(phi2) from=20n to=100n
meas tran phi1d_reset_min min v(phi1d) from=20n to=100n
meas tran phi2d_reset_max max v(phi2d) from=20n to=100n
meas tran trst when v(rst)=half fall=1
meas tran trstn when v(rstn)=half rise=1
let rst_release_ns = (trst - trstn)*1e9
echo "rst_release_ns = $&rst_release_ns"
meas tran tedge1 when v(clk)=half rise=1 td=100.5n
meas tran tedge2 when v(clk)=half rise=2 td=100.5n
meas tran tedge3 when v(clk)=half rise=3 td=100.5n
let rst_edges = 0
if trst > tedge1
  let rst_edges = 1
end
if trst > tedge2
  let rst_edges = 2
end
if trst > tedge3
  let rst_edges = 3
end
echo "rst_edges = $&rst_edges"

* running: one period from the middle of phase 1, four cycles after RST falls
meas tran t1f when v(phi1)=half fall=1 td=232.5n
meas tran t1df when v(phi1d)=half fall=1 td=232.5n
meas tran t2r when v(phi2)=half rise=1 td=232.5n
meas tran t2dr when v(phi2d)=half rise=1 td=232.5n
meas tran t2f when v(phi2)=half fall=1 td=232.5n
meas tran t2df when v(phi2d)=half fall=1 td=232.5n
meas tran t1r when v(phi1)=half rise=1 td=232.5n
meas tran t1dr when v(phi1d)=half rise=1 td=232.5n
meas tran t1f2 when v(phi1)=half fall=2 td=232.5n
meas tran t1d2 when v(phi1d)=half fall=2 td=232.5n
let gap12_ns = (t2r - t1f)*1e9
let gap21_ns = (t1r - t2f)*1e9
let gapd12_ns = (t2dr - t1df)*1e9
let gapd21_ns = (t1dr - t2df)*1e9
let skew_ns = max(max(t1df - t1f, t2df - t2f), max(t2dr - t2r, t1dr - t1r))*1e9
let phi1_width_ns = (t1f2 - t1r)*1e9
let phi2_width_ns = (t2f - t2r)*1e9
let phi1d_width_ns = (t1d2 - t1dr)*1e9
let phi2d_width_ns = (t2df - t2dr)*1e9

* Linear settling starts once the boosted plate gate reaches 90 % of its on
* level, which lags PHI1D and PHI2D by the complement's driver and the boost,
* and ends when PHI1 or PHI2 opens the summing-node switch.
meas tran t1dbf when v(phi1db)=half fall=1 td=232.5n
meas tran t2dbf when v(phi2db)=half fall=1 td=232.5n
let on1_from = t1f2 - 3e-9
let on1_to = t1f2 - 1e-9
let on2_from = t2f - 3e-9
let on2_to = t2f - 1e-9
meas tran gate1_on avg v(xrest1.gate) from=$&on1_from to=$&on1_to
meas tran gate2_on avg v(xsample2.gate) from=$&on2_from to=$&on2_to
let gate1_level = 0.9*gate1_on
let gate2_level = 0.9*gate2_on
meas tran t1g when v(xrest1.gate)=$&gate1_level rise=1 td=$&t1dbf
meas tran t2g when v(xsample2.gate)=$&gate2_level rise=1 td=$&t2dbf
let boost1_ns = (t1g - t1dbf)*1e9
let boost2_ns = (t2g - t2dbf)*1e9
let settle1_ns = (t1f2 - t1g)*1e9
let settle2_ns = (t2f - t2g)*1e9
let settle1_from_phi1d_ns = (t1f2 - t1dr)*1e9
let settle2_from_phi2d_ns = (t2f - t2dr)*1e9
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "gapd12_ns = $&gapd12_ns"
echo "gapd21_ns = $&gapd21_ns"
echo "skew_ns = $&skew_ns"
echo "phi1_width_ns = $&phi1_width_ns"
echo "phi2_width_ns = $&phi2_width_ns"
echo "phi1d_width_ns = $&phi1d_width_ns"
echo "phi2d_width_ns = $&phi2d_width_ns"
echo "boost1_ns = $&boost1_ns"
echo "boost2_ns = $&boost2_ns"
echo "settle1_from_phi1d_ns = $&settle1_from_phi1d_ns"
echo "settle2_from_phi2d_ns = $&settle2_from_phi2d_ns"
echo "settle1_ns = $&settle1_ns"
echo "settle2_ns = $&settle2_ns"

* edges and current
meas tran trise trig v(phi1) val=low rise=1 td=232.5n targ v(phi1) val=high rise=1 td=232.5n
meas tran tfall trig v(phi1) val=high fall=1 td=232.5n targ v(phi1) val=low fall=1 td=232.5n
let phi1_rise_ns = trise*1e9
let phi1_fall_ns = tfall*1e9
echo "phi1_rise_ns = $&phi1_rise_ns"
echo "phi1_fall_ns = $&phi1_fall_ns"
meas tran iavg avg i(vsup) from=223.75n to=411.25n
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
