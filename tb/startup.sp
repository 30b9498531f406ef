* suitebiquad startup: supplies ramped from 0 V in 10 ns and in 10 us, from uic
.include ip/biquad.sp
* reltol 1e-3 halves the run time (1.6 us of start-up in 85 s against 170 s);
* the start-up bands are 5 mV and 3 %, and the comparison with 1e-4 was not run.
* Ripple and tone keep 1e-4.
* Trapezoidal integration: before the clock input of clkgen was changed, this
* bench stopped with "timestep too small" at clock edges at every corner with
* gear, and got further with trap (doc/failures.rst).
.option method=trap reltol=1e-3
* A 1 Tohm shunt on every node (1 pA at 1 V) gives floating nodes a DC path
* during Newton steps (doc/failures.rst).
.option rshunt=1e12

* timing, read back by the post-script
* RSTN rises 100 ns after the ramp ends, as from a power-on reset, so the figure
* is the filter's own start-up rather than a long hold in reset.
.param tclk=31.25n tdclk=10n tramp=10n clock_off_cycles=0
.param trelease={tramp + 100n}
* A started filter must run on for min_live_span, and a bound on a later start
* must pass the 10 us limit, so each record ends min_dead_span plus min_live_span
* after the 95 % point. A span of 3 us gives the same figures as 5 us did, and
* 2 us moved slow 0.16 us early, because the final values then came from a
* record that VCMO had not finished (doc/solver.rst).
.param min_dead_span=10.2u min_live_span=3u
* The fast-ramp record stops at the first check point at which the post-script
* would already find the start with min_live_span of started record after it,
* and otherwise runs on to its full length, which bounds a late start.
.param check_first=6u check_step=0.5u tstop_fast=13.25u
.csparam check_first={check_first}
.csparam check_step={check_step}
.csparam tstop_fast={tstop_fast}
.csparam vdd_check={vddd}
.csparam tclk={tclk}
.csparam tdclk={tdclk}
.csparam min_dead_span={min_dead_span}
.csparam min_live_span={min_live_span}

* ramped supplies, each with a meter and a source resistance
vdda_meter vdda_src 0 pwl(0 0 {tramp} {vdd})
rdda vdda_src vdda 0.5
vddd_meter vddd_src 0 pwl(0 0 {tramp} {vddd})
rddd vddd_src vddd 0.5
* 100 pF of supply decoupling at the pins. Without it ngspice stopped
* with "timestep too small" on vdda at a clock edge at fast (doc/failures.rst).
cdda vdda 0 100p
cddd vddd 0 100p

* clock on the sample grid, and held off for the whole slow-ramp record; reset
* through real source impedances and edges
vclk clk_src 0 pulse(0 {vddd} {tdclk + clock_off_cycles * tclk} 0.5n 0.5n {tclk / 2 - 0.5n} {tclk})
rclk clk_src clk 50
* a 5 ns reset edge, as from a pad or a logic driver; a 1 ns edge stopped
* ngspice's timestep at the fast corner (doc/failures.rst)
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease + 5n} {vddd})
rrst rst_src rstn 1k

* quiet input from a 200 ohm source
vinp inp_src 0 0.55
vinn inn_src 0 0.55
rinp inp_src inp 200
rinn inn_src inn 200

xdut inp inn outp outn clk rstn vdda vddd 0 biquad

* next-stage sampling capacitors
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "tclk = $&tclk" > params.txt
echo "tdclk = $&tdclk" >> params.txt
echo "min_dead_span = $&min_dead_span" >> params.txt
echo "min_live_span = $&min_live_span" >> params.txt
save v(vdda) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
+ v(xdut.vcmo1) v(xdut.vcmo2) v(xdut.vcmi1) v(xdut.vcmi2) i(vdda_meter) i(vddd_meter)
+ v(xdut.rst) v(xdut.phi1) v(xdut.phi2)

* 10 ns ramp, at most 13.25 us of record. A 1 ns step limit stopped with
* "timestep too small" at 5.26 us at fast, so the clocked record keeps 0.5 ns.
let check = check_first
stop when time > $&check
tran 0.1n $&tstop_fast 0 0.5n uic
let done = 0
while done = 0
  if time[length(time) - 1] > tstop_fast - 1n
    break
  end
  * a run that stopped short of its check point was aborted, and resuming it
  * would only start it again
  if time[length(time) - 1] < check - 1n
    break
  end
  wrdata startup_check.dat v(vdda) v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.s1p) v(xdut.s1n)
  + v(xdut.s2p) v(xdut.s2n) v(xdut.vcmo1) v(xdut.vcmo2) v(xdut.vcmi1) v(xdut.vcmi2)
  + i(vdda_meter) i(vddd_meter) v(xdut.rst) v(xdut.phi1) v(xdut.phi2)
  echo *ng_script > decide.cir
  echo let done = 0 >> decide.cir
  shell env PYTHONPATH=$ROOT python3 -m measure.startup --check $&vdd_check
  source decide.cir
  if done = 0
    let check = check + check_step
    delete all
    if check < tstop_fast
      stop when time > $&check
    end
    resume
  end
end
delete all
let vdda = v(vdda)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let s1p = v(xdut.s1p)
let s1n = v(xdut.s1n)
let s2p = v(xdut.s2p)
let s2n = v(xdut.s2n)
let vcmo1 = v(xdut.vcmo1)
let vcmo2 = v(xdut.vcmo2)
let vcmi1 = v(xdut.vcmi1)
let vcmi2 = v(xdut.vcmi2)
let outp = v(outp)
let outn = v(outn)
let rst = v(xdut.rst)
let phi1 = v(xdut.phi1)
let phi2 = v(xdut.phi2)
wrdata startup_fast.dat vdda outp outn v1p v1n s1p s1n s2p s2n vcmo1 vcmo2 vcmi1 vcmi2 i(vdda_meter) i(vddd_meter) rst phi1 phi2
destroy all

* 10 us ramp, 95 % at 9.5 us, 22.75 us record. With the clock held off only the
* cores and bias start, and the absence of clock edges lets the step grow to 5 ns.
alterparam tramp=10u
alterparam clock_off_cycles=1000
reset
tran 1n 22.75u 0 5n uic
let vdda = v(vdda)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let s1p = v(xdut.s1p)
let s1n = v(xdut.s1n)
let s2p = v(xdut.s2p)
let s2n = v(xdut.s2n)
let vcmo1 = v(xdut.vcmo1)
let vcmo2 = v(xdut.vcmo2)
let vcmi1 = v(xdut.vcmi1)
let vcmi2 = v(xdut.vcmi2)
let outp = v(outp)
let outn = v(outn)
let rst = v(xdut.rst)
let phi1 = v(xdut.phi1)
let phi2 = v(xdut.phi2)
wrdata startup_slow.dat vdda outp outn v1p v1n s1p s1n s2p s2n vcmo1 vcmo2 vcmi1 vcmi2 i(vdda_meter) i(vddd_meter) rst phi1 phi2
.endc
.end
