Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. The
runs named are block benches on the schematic unless stated.

Plain folded cascode at 42 dB
-----------------------------

The first OTA had plain NMOS cascodes and reached only 42 dB of DC gain. The
kit's short NMOS devices have an intrinsic gain of only 15 to 25 at 0.2 to
0.3 V of drain voltage, so two stacked devices cannot reach 60 dB. Each NMOS
cascode gate is now driven by a booster (a PMOS follower into a cascoded NMOS
common-source stage), which gives 64.5 to 68.7 dB over the output swing at the
three corners.

Wide PMOS fingers lose current
------------------------------

A 40 um PMOS finger carried about a twelfth of the current per micron of a
10 um finger at the same bias (tt, VSG 0.5 V, L = 1 um) in the kit's model.
Every device in the OTA and CMFB now uses fingers of 5 um or less, and the
gm/ID tables are made at W = 5 um, so that the tables describe the devices
that are drawn.

CMFB common-mode error
----------------------

The CMFB left the output common mode 20 to 36 mV away from VCMR, because the
CMC diode and the OTA's CMC sinks sat at different drain voltages. A replica
cascode now gives the diode the sinks' drain voltage.

CMFB phase margin at fast
-------------------------

The CMFB loop had about 52 degrees of phase margin at the fast corner. Two
100 fF cap_cmim from the outputs to CMC add a feed-forward path around the
sense pair and lift it to about 65 degrees.

Bootstrapped gate over 1.65 V
-----------------------------

A full VDD boost on a 0.7 V plate puts about 2 V on the switch gate at 1.32 V,
beyond the 1.65 V allowed across any two terminals (gate to bulk included). A
64 fF capacitor from the gate to VSS now divides the 296 fF boot capacitor's
charge, so the gate sits 0.90 to 0.96 V above the plate at fast (vmax_device_v
1.60 V) and 0.71 to 0.77 V above it at slow (ron_max_ohm 236 ohm).

Bootstrap well forward bias, out of reach
-----------------------------------------

At each switch edge the boot capacitor's top plate dips 0.16 to 0.17 V below
VDDD for under 1 ns, which forward-biases the charger's source junction in the
boot well. The turn-on dip comes from the discharged gate (about 94 fF with the
divider) taking charge from the 296 fF boot capacitor before the follower
lifts its bottom plate. The turn-off dip comes from the recharge itself, since
the PMOS charger only delivers current while the top plate is below VDDD and
its well sits on the top plate. This is far below conduction, but it breaks the
switch's own rule that no junction is forward-biased. Three repairs were tried
on the switch bench and none was kept:

==========================================  ==========================  =========================
Repair                                      Worst forward bias          On-resistance
==========================================  ==========================  =========================
none (the cell as it is)                    0.172 / 0.169 / 0.160 V     236 / 96 / 61 ohm
cross-coupled well switch                   107 / 105 / 149 mV          241 / 97 / 62 ohm
well switch driven from gate and gate_bar   85 / 86 / 93 mV             263 / 102 / 64 ohm
same, gate_bar delayed by two inverters     64 / 77 / 93 mV             263 / 102 / 64 ohm
==========================================  ==========================  =========================

The figures are slow / typ / fast, from the switch bench on copies of the cell
at commit 398abc1 (schematic), with the forward bias read on every junction of
the copy, the switched well included. The first runs of the first two repairs,
in an earlier version of the bench, gave 0.435 V and 74 mV. doc/attempts holds
the record of each attempt with its netlist. Any well switch lags, so the well
either follows the top plate below VDDD or lets it rise past the well. In the
third attempt the worst junction became the bottom plate, which the turn-on
charge sharing pushes 60 to 90 mV below VSS through the boot capacitor, in the
unchanged cell as well. An NMOS charger would need a gate near VDDD plus 0.6 V
at slow, which is 1.68 V against the 1.65 V allowed across any two terminals.
The row stays unmet with its best figure, and the cell is unchanged.

Start-up fault not dead at fast
-------------------------------

The first planted start-up fault (the start-up device's gate moved from its
sense node to the supply) still let the bias start from leakage at the fast
corner, so only the fast ramp's start time moved. The planted fault now moves
the pull-down's gate to vbn, which keeps the bias dead at typical and slow and
lets it come up late and wrong at fast.

References at the temperature crossings
---------------------------------------

VCMR and VCMI hold to 3 mV over the three named corners because the rhigh
temperature coefficient and its process spread cancel the PTAT current's
shift, but only when process and temperature move together. At ss and 70 C
VCMR is 87 mV high and at ff and 0 C 83 mV low (VCMI +42 and -36 mV). This
stays open until the stack gets a CTAT term.

Plate reference from the wrong core
-----------------------------------

K4 and K5 first rested their plates on one shared VCMO. Because each core makes
its own references, a plate that samples core 2's outputs but rests on core
1's VCMO carries the two cores' VCMO difference into the summing nodes every
cycle. K4 now rests on VCMO2 (it samples core 2's outputs) and K5 on VCMO1.

Reset left a differential charge
--------------------------------

The first reset switches across the outputs were 2 um NMOS devices, several
kilohm at slow, so after RSTN rose the outputs still differed by tens of
millivolts and each record began with a transient. The output-shorting switches
are now 20 um NMOS with 40 um PMOS (about 0.7 kohm at ss and 0 C at 0.55 V).

Summing nodes moved by switch leakage in the loop bench
-------------------------------------------------------

With the clock held, the loop bench first held the summing nodes to VCMI
through 1 Gohm bench resistors. About 85 pA of leakage from the open summing
switches moved core 1's nodes by 85 mV, out of the PMOS pair's range. The bench
resistors are now 10 Mohm (1.2 mV of offset at typical), which still loads the
summing nodes far less than the capacitors at the loop's frequencies.

Clock generator state lost under source stepping
------------------------------------------------

A .nodeset on the clock generator's synchroniser flops was dropped when ngspice
fell back to source stepping in the loop bench's operating point, so the flops
came up in either state. The bench now holds those nodes through 10 kohm bench
resistors, which survive every continuation method.

CMFB common-mode offset under mismatch
--------------------------------------

Over ten fixed-seed mismatch samples the output common mode of a core sat
-48 to +33 mV from VCMO (sigma 27 mV, ``tb/blocks/core_offset.sp`` at
typical), and six of ten whole-filter samples failed the 50 mV alive window.
The reference-current mirror that subtracts at CMC was 4/0.13 um (0.52 um2).
It is now 4/2 um, the PMOS mirrors 8/0.5 um and the sense and reference
pairs 2/4 um, with the same overdrives. The spread is now -22 to +24 mV (sigma
13 to 14.5 mV) at all three corners. What is left is set mostly by the CMC
diode (1.75/0.13 um) against the OTA's CMC sinks, whose mismatch the loop
refers to the outputs through the ratio of the diode's gm to the sense pair's.

Centre frequency low at slow
----------------------------

With ratios placed for exactly 4.000 MHz the filter centred at 3.976 MHz at
typical, 3.927 MHz at slow and 3.986 MHz at fast (response bench, schematic),
0.07 % inside the 2 % window at slow. The OTA's unity-gain frequency at slow is
about 143 MHz against the 174 MHz that the error budget asked for, so the
settling error there is near 1 %. The ratios are now predistorted for a 1.0 %
higher centre (4.040 MHz), the middle of the three corners' errors, with the
same unit and C_I; raising the OTA's current at slow stays open.

CMFB phase margin after the matching fix
----------------------------------------

The larger CMFB devices of the matching fix lowered the CM phase margin at
typical from 62.2 to 59.8 degrees (loop bench, schematic). Returning the PMOS
mirrors to 5/0.25 um made it worse (56.1 degrees); raising the two feed-forward
capacitors from the outputs to CMC from 100 to 128 fF gave 66.8 degrees.

Tone bench not alive: the CMFB's square-law shift
-------------------------------------------------

The alive check takes the worst sampled output common mode against VCMO. In
the tone bench (0.58 to 0.59 Vppd) it reaches 55.3, 61.0 and 51.9 mV at typ,
slow and fast, over the 50 mV window, so the tone bench prints neither THD nor
supply current. Two causes add: the pseudodifferential sense pair lowers the
common mode with the square of the differential swing (at typical the fit was
-15 mV - 477 mV/V2 x Vd2), and VCMO stands about 15 mV above its quiet value
at the sample instant, still recovering with an overshoot from the 20 mV dip
that the plates' charge gives it at the start of each cycle. For a while the
check was changed to the mean over the record, which let THD print; that eased
a gate and was withdrawn.

The sense pair and the reference pair now have a 7.8 kohm rppd resistor in each
source (gm R about 1.4 at typical), which cuts the shift at 0.6 Vppd from 36.6,
44.5 and 30.4 mV to 10.6, 12.6 and 9.6 mV at typ, slow and fast (cmshift bench,
``signoff sim``, schematic). With the same current the degeneration cut the
loop's transconductance by a third, and the core's output common mode under
mismatch widened from about +-23 mV to -49 mV in one of ten samples (sigma
17.6 mV at typical). The sense and reference branches therefore carry twice the
current (18 uA a device, about 70 uA more for each CMFB), which brought the ten
samples to -20.5 to +7.4 mV at typical (sigma 9.0 mV), -18.0 to +9.2 mV at
slow and -23.6 to +6.0 mV at fast. The larger devices lowered the CM phase
margin at typical to 61.5 degrees, and feed-forward capacitors of 200 fF in
place of 128 fF raised it to 74.5 degrees (loop bench). VCMO's overshoot is
unchanged. With these changes the tone bench is alive at every corner, its
worst sampled output common mode 25.7, 22.1 and 29.3 mV from VCMO and its THD
-81.2, -68.6 and -82.5 dBc at typ, slow and fast (``signoff sim ... tone``,
schematic).

Numerical stops in the whole-filter benches
-------------------------------------------

ngspice stopped with "timestep too small" (reported at VDDA) at the release of
RSTN in the ripple bench at fast, at a clock edge 4 us after release in the
start-up bench at typical, and at a clock edge in two of ten mismatch samples
of the response bench at typical. It also found no operating point in the
held-clock benches at slow and fast. The stops came from the CLK and RSTN pins:
with only a gate behind a 50 ohm or 1 kohm source each was a sub-picosecond
node. Rerunning one stopped sample with a 20 fF estimated wire load on the clock
pin passed the edge where it had stopped, so ip/biquad.sp now carries 20 fF on
CLK and on RSTN. Small bench changes had moved the stop from run to run (a
1 Tohm shunt on every node, or 10 pF on the supplies, let the sample pass, and
both together did not). The operating points have no unique DC solution with
the clock held: the boot capacitors' charge, the integrators without DC
feedback and the synchroniser's latches. Each boot capacitor's top plate now
has a 100 Mohm bench resistor to VDDD, the benches keep a 1 Tohm shunt on every
node, RSTN rises in 5 ns, and the synchroniser's slave latches are held by
1 kohm in the held-clock benches (10 kohm lost to the latch at fast, and the
loop bench then measured a filter in reset). The start-up bench, which starts
from uic, still stopped at clock edges at every corner with the pin load, with
the first inverter of the kit's clock buffer switching: 1.29 us at fast, 4.6 us
at typical, and also with a 0.2 ns step limit or a 1 ns clock edge. With
trapezoidal integration the same runs passed those edges, but the fast run
stopped again at 4.82 us and the dead-start-up run at typical at 6.14 us, each
at a clock edge. The bench integrates with trap, which got further.

The cause was then found with the clock generator alone at fast, from uic with
the bench's 0.5 ns clock edge: it stopped at 1.20 us with gear, reported at the
0.5 ohm supply node, and with an ideal supply it stopped at 4.48 us at the
internal node between the two stages of the kit's sg13g2_buf_2 clock buffer,
while the external edge crossed its threshold. With two sg13g2_inv_1 cells and
estimated wire loads on the nets between them in place of that buffer, the
same run passed 12 to 13 us with no stop, with and without the supply
resistance. The clock input of rtl/clkgen.sv is now sg13g2_inv_1 into
sg13g2_inv_4, and sizing/clkgen_spice.py gives every net inside the clock
generator an estimated wire load (1 fF a pin and 1 fF more). The first
sign-off run, made before this change, had lost the response run at typical
and four of its ten mismatch samples to the same stop.

Start-up fault read as an error
-------------------------------

In the CI run the planted dead-start-up fault left the filter dead at the end
of every start-up record, but the start-up post-script refuses such a record
and prints no start time, so the sign-off tool counted the row as an error in
the faulted copy rather than a failed figure, and the fault's start-up entry
was not a catch. The start-up measurement has to report a figure that fails the
row for a record that never comes alive. A record that ends dead bounds the
start time from below by its span after VDDA reaches 95 %. Both records now
reach more than 10.3 us past that point (the fast ramp to 10.4 us, the slow
ramp to 20 us), and a record that ends dead gives that bound as its figure,
with a line saying that it is a bound. The bench states the span it guarantees
(min_dead_span, 10.2 us), and a shorter dead record is still an error. With the
fault applied to a copy, the start-up bench at fast now prints 10.34 and 10.45
us for the two ramps and misses the row (``signoff sim ... startup``,
schematic).

Clock rows without a reason for the missing supply
--------------------------------------------------

The clkgen block bench sets only {vddd}, and in the CI run the sign-off tool
stopped the three clkgen rows with an error because the rows did not say why
{vdd} is not used. The rows now give the reason (clkgen runs from VDDD alone,
which follows VDDA at every corner); a run of those rows alone then met them at
the three corners.

Loop bench lost its slow corner
-------------------------------

The loop bench at slow first solves the phase-2 operating point and then runs
eight ac analyses, each of which solves its own. In a sign-off run the first
operating point converged (through source stepping) and the four phase-2 ac
analyses after it all failed theirs, with NaN on the clock input, so the slow
run gave no margin. The same ac analysis converged when it was the first
analysis of a run, or when it followed the operating point after a ``reset``.
Every analysis in the bench now starts from ``reset``. At slow the margins are
88.2 degrees differential and 74.3 degrees common mode, and at typical the
figures are unchanged by the reset (``signoff sim ... loop``, schematic).

Mismatch samples lost after the CMFB change
-------------------------------------------

The CI run after the CMFB change lost two of the ten mismatch samples of the
response bench at typical and one of the ripple bench, so the mismatch rows of
f0, Q and differential supply rejection give no figure.
Adding devices to the CMFB also changed which random draw each device gets, so
these ten samples are not the ten of earlier runs.

Sample 4 is not alive. Core 1's summing nodes sit 28.2 to 30.6 mV above VCMI1
against the 30 mV window, and the same sample of the ripple bench is not alive
for the same reason (30.8 mV). A least-squares fit over the nominal run and the
nine live samples (records of that run, mean over cycles 20 to 38) gives core
1's summing-node common mode as VCMI1 + 0.95 x off2 + 14 mV and core 2's as
VCMI2 - 0.99 x off1 - 15 mV, with residuals of 0.4 mV, where off is a core's
output common mode less its own VCMO in the running filter. K4 samples core 2's
outputs and rests on VCMO2, so it carries core 2's common-mode offset into core
1's summing nodes every cycle, and K5 does the same the other way. The offset
is -12 mV in both cores at typical without mismatch, where the two constants
nearly cancel it, and ranges from -34.5 to +16.1 mV over the samples. The fix
is a smaller common-mode offset in the running filter, nominal and under
mismatch, and its check is this run's samples.

Sample 5 never starts: the transient's operating point fails (gmin and source
stepping, then the transient operating point, with NaN on every node). Run
alone, the same operating point with SPARSE fails in the same way and with
``.option klu`` converges (VCMO1 0.540 V, s1p 0.245 V). The whole response
run of that sample with ``.option klu`` added to the CI's deck ran through and
measured 4.0167 MHz, Q 5.035 and -0.25 dB (ngspice alone, schematic). The
benches have not been changed to KLU yet, because KLU has not been checked
against the transient figures of the other runs.

Looser solver settings move the slow corner
-------------------------------------------

Trapezoidal integration with a 0.5 ns step limit ran the response bench 1.9
times faster than gear but moved f0 at slow by -5.1 kHz and Q by +0.029 on the
first OTA, more than a tenth of the 36 kHz margin then, and gear with a 1 ns
limit moved f0 by +5.6 kHz (response bench, commit 67501fb). Tighter gear runs
put the converged figure between the two. The tone bench read its THD 9.6 dB
worse at reltol 1e-3, so it keeps 1e-4 with trapezoidal integration.
doc/solver.rst has the figures.

The start-up ring read as differential ripple
---------------------------------------------

Under mismatch the filter leaves reset with offsets that settle over several
microseconds as it rings down, and the 1 MHz projection of that transient
over the ripple bench's record (64 samples from cycle 60) was 6 to 15 uV, as
much as the ripple's own differential output of 2 to 5 uV. Sample 2 at typical
read 59.7 dB, where the last period of the same record gives 72.5 dB (commit
67501fb, reltol 1e-4). A second run of each sample without ripple, taken away
from the first, did not cancel the ring either, because the ripple is on
during reset and the two runs leave reset in different states (250 uV of
difference after release in one sample at slow). The bench now fits the ring
as a damped sinusoid beside the 1 MHz tone and a drifting offset, in one run.

Gear stops at clock edges on the faster OTA
-------------------------------------------

With gear, ngspice stopped with "timestep too small" at a clock edge in the
ripple bench at fast (with KLU on the first OTA, with either solver on the
faster one), in the response bench at ff, 1.32 V, 0 C, even with 100 pF on
each supply pin, and in two of ten mismatch samples of the response bench at
typical (commit 529b58f). Trapezoidal integration ran every one of these. With
the faster OTA the slow corner's margins are wide enough that its 2.8 kHz move
in f0 is under a tenth of them, so the response and ripple benches now use it.

The extracted core ran 3.6 times slower
---------------------------------------

Magic gives every drawn finger its own device, 560 MOS a core, and a response
run on the extracted core took 452 s of CPU against 126 s on the schematic
(typical, commit 9e9f0c8). layout/merge_devices.py merges parallel fingers into
one device with ng fingers and the summed width and junction areas, keeping
every wiring capacitor, which gave 144 s and moved f0 by 0.6 kHz against the
unmerged netlist.

The loop bench measured a switch that was nearly off
----------------------------------------------------

With the clock held, the bench resistors held every boot capacitor's top plate
at VDDD, so the bootstrapped switches that are on in the held phase had only
VDDD on their gates. At slow K5's switch was then nearly off and C5 hung off the
OTA through kilohms, and the differential loop read 88 degrees at 200 MHz. Each
switch that is on now has its top plate held at 0.787 times VDDD plus its
plate, the running gate that the switch bench logs to within 3 mV, and the
loop reads 101.4 degrees at 60.7 MHz at slow (loop bench, commit 5d158e4).

A margin over 90 degrees was a lead doublet
-------------------------------------------

A fit to core 1's loop gain at slow put a zero at 94 MHz and a pole at
165 MHz, and the closed loop kept a pole at 42 MHz (3.8 ns), the time constant
that the settle bench shows. The settling error of core 1 at the sampling edge
was 9.46 mV at slow. Raising the OTA's currents by 1.29 and doubling its
boosters brought it to 4.52 mV and f0 at slow from 3.953 to 3.993 MHz (settle
and response benches, commit 0fccf38). The doublet did not come from the
boosters, which moved it only to 98 and 181 MHz when doubled.

VCMR set the common-mode rejection
----------------------------------

The CMFB forces the output common mode to VCMR, and VCMR carried 0.2 mV of the
10 mV ripple on VDDA, so the common-mode rejection was 33.0, 35.6 and 31.7 dB
at typ, slow and fast. A first small filter left 39.3 dB at fast, because the
CMFB's reference pair couples ripple back into VCMR through its gate-drain
capacitance. A 0.5 Mohm and 3 pF filter, with the VCMO buffer fed from the
unfiltered stack, gives 49.6, 52.1 and 45.9 dB (ripple bench, commit 456d4d3).
doc/supply_rejection.rst has the path.

Reset read as alive and as started
----------------------------------

Reset ties the summing nodes to VCMI and the CMFB holds the shorted outputs at
VCMO, so a filter held in reset passed every analog window of the alive check
and read as started. The alive check now also needs RST low and both phases
toggling, with absolute windows on VCMO and VCMI and a current floor at each
corner, and the summing-node window is 70 mV, derived in doc/error_budget.rst.
The 30 mV window had refused a live mismatch sample at 30.6 mV.

The two-pole fit refused mismatch samples
-----------------------------------------

Three of ten mismatch samples at typical left 2.1 to 5.5 % of the step response
unexplained, because they still rang from reset by a few millivolts about an
output offset of up to 20 mV when the step came. The fit now also takes the
filter's state before the step and a constant offset, from eight samples before
the step, and the ten samples leave 0.04 to 0.13 % (records of commit 070f75c,
refitted).

The settling window was short at slow
-------------------------------------

Timed from the boosted plate gate reaching 90 % of its on level to the early
phase falling, the settling window was 8.90 and 8.71 ns at slow against 11 ns.
Each delayed phase rose a whole delay chain after its early phase, PHI1DB
lagged PHI1D by an inverter and a buffer, and the boost took 1.78 ns. A
delayed phase is now the OR of its early phase and the chain's end (a NOR and
an inverter), so only its falling edge is delayed, and PHI1DB and PHI2DB are
buffered from that NOR. The window is 12.29 and 12.09 ns at slow (gaps bench,
commit 7122699). With sg13g2_inv_4 as the delayed-phase drivers the clock
generator found no operating point at slow, so they are sg13g2_inv_8.

Layout: the input pair's body, PCell shapes and the grid
--------------------------------------------------------

The first drawn core failed LVS with the input pair in the VDDA well, so the
pair has a well of its own tied to TAIL as in the schematic. The PMOS PCells
repeat shapes, so the stripes were read out of order and LVS shorted every port
to the substrate until each layer was merged first. About 30,000 off-grid DRC
errors came from unrounded coordinates, which are now snapped to the 5 nm grid.
Contacts overlapped at the corners of the tie rings, a 0.15 um PMOS had its gate
bar too close to its Activ, and drain pads were under the Metal1 area rule;
each was redrawn. After the bias gained a 3 pF capacitor, the capacitor band
set the cell's width at 161,059 um2, and capacitors in shelves beside the
resistor row brought it to 104,220 um2 before the OTA grew (doc/layout.rst).

Output and booster coupling in the layout
-----------------------------------------

OUTP and OUTN coupled 80.8 fF through adjacent tracks and columns, and about
100 fF of wiring on each booster net dropped the core's loop crossing at
typical from 69 to 59 MHz. The signal and booster nets now keep an empty track
and column on each side, which leaves 9.5 fF between the outputs.

A mismatch sample found no operating point
------------------------------------------

With the faster OTA, sample 6 of the response bench at typical found no
operating point before its transient (gmin and source stepping both failed,
commit 438ba57), while SPARSE in place of KLU, or a 10 Gohm shunt on every node
in place of 1 Tohm, each converged on it alone. With the 10 Gohm shunt all ten
samples ran (response bench, schematic), and f0 at typical moved by 0.5 kHz.
The response, ripple and tone benches use it.

The VCMR filter slowed start-up
-------------------------------

With the start-up time measured to 5 mV and 3 % of the final references and
current, the filter at slow started in 11.9 us against the 10 us row (startup
bench, commit 438ba57, schematic). Charging its 3 pF from the current-fed
reference stack took current from the stack, so VCMO and VCMI sagged with a
time constant of about 2 us. A shorter filter resistor was not enough (10.4 us
with 0.2 Mohm), so the filter now hangs from the buffered VCMO, which gives
8.3 us at slow and 41.5 dB of common-mode rejection at fast (startup and ripple
benches, schematic, the netlist of bb28403; 8.5 us extracted in the CI run of
337015f).

The loop bench on the extracted core
------------------------------------

The loop bench first built core 1 from the OTA, CMFB and bias subcircuits so
that its probes could break the loops inside it. With the core drawn, signoff
gave the benches Magic's flat core, and the loop bench stopped on an unknown
subcircuit ota at every corner, so the OTA and CMFB were listed as cells with
their schematics. Beside the extracted core 2 the loop's operating point then
failed at slow with a 1 Tohm shunt on every node, and converged with 10 Gohm.
Core 1 is now the drawn core with its outputs cut between the OTA and the CMFB
(``core_split``, from the same generator), so both cores of the loop bench are
extracted. A first name for that cell, ``core_probed``, clashed with the slew
bench's own subcircuit of that name, and signoff refused the configuration.
The first cut also moved other tracks, because BP and BN sort differently from
OUTP and OUTN, so the cut nets now sort under the core's names and a test
checks that only the cut differs.

The offset bench read device parameters of the extracted core
-------------------------------------------------------------

The core-offset bench printed the OTA's saturation margins from device
parameters (@n.x1.xota.xm5p...), which the extracted core does not have, since
Magic renumbers its devices, so every run of the cm_offset_mismatch row stopped
in the CI run of 337015f. The bench now reads only node voltages, and its
mismatch runs on the extracted core (cmoffset at slow, two samples, -10.1 to
+7.9 mV, signoff sim after commit 337015f).

The slew bench read device currents of the extracted core
---------------------------------------------------------

The OTA slew bench reads the NMOS cascodes' drain current, and on the extracted
core those devices are renumbered, so the CI run of 337015f read 0 uA. The
bench now builds its core from the listed OTA, CMFB and bias schematics, and
gives 47.8, 28.6 and 84.4 uA at typ, slow and fast (signoff sim slew, after
commit e938311).

Supply rejection lost in the drawn core
---------------------------------------

With both cores extracted the output common mode rejected 30.8 to 38.8 dB of
supply ripple, 7 to 11 dB less than the schematic. The columns and the
capacitor channel's tracks were in name order, so the bias gates that must
follow VDDA ran beside the quiet references. The filtered gate of the stack's
current source had 39 fF to the VCMI tap, and VCMR had 28 fF to VDDA. Moving
only VCMR and ``vbnf`` apart put ``vbpf`` beside ``vcmiref`` again. The PMOS
bias lines now come last beside VDDA, VCMR, ``vbnf`` and ``vbpf`` are spaced, and
the two VDDA-referred MIM capacitors have their bottom plates on VDDA, which
gives 35.7 to 45.8 dB on the ripple bench (signoff sim at commit 05828f2,
both cores extracted, doc/supply_rejection.rst) for 5 % more area. Without the spacing on ``vbnf`` the ripple bench stopped at fast
with "timestep too small" on a clock edge at 1.23 us.

Solver error read as differential ripple
----------------------------------------

At reltol 1e-3 the trapezoidal solver leaves 7 to 21 uV of error on a mismatch
sample's differential output, shaped by the filter into bursts near 4 MHz,
while the true differential ripple is 3 to 6 uV. The mismatch samples then
read 54 to 64 dB where reltol 1e-4 gives 63 to 71 dB, with one run or two
(signoff sim ripple with two samples at each corner, commits 398abc1 and
7ff55db and copies of them at 1e-4, both cores extracted).
The bench stays at 1e-3, because 1e-4 costs as much as the old two-run bench,
and its figures read low, never more than 0.1 dB above the converged ones on
the samples compared (doc/solver.rst).

A response step too close to reset
----------------------------------

A step at cycle 22 read the reset ring, and one sample at typ moved by 2.15 kHz
in f0, 0.020 in Q and 0.024 dB in gain, 4 to 5 % of the margins. At cycle 20
the step fell inside the internal reset, which the synchroniser releases at
about 354 ns, and every run was refused as held in reset (signoff sim
response with two samples, the bench of commit 55840b0 with the step moved,
both cores extracted). The step stays at cycle 24, and only the record after
it was shortened.

Trapezoidal integration at a tighter reltol stops at the reset edge
-------------------------------------------------------------------

At reltol 1e-4 and 3e-4 the ripple bench stopped with "timestep too small" on
node vdda at 302.5 to 302.6 ns, on the reset edge, in two of the mismatch
samples (copies of the bench of 7ff55db at those tolerances, both cores
extracted). The bench runs at 1e-3, where every sample ran.

Tone THD read the start-up ring
-------------------------------

With 15 tone cycles in 119 samples the seventh and ninth harmonics fold into
the bins beside the tone, where the filter's reset ring (a time constant of
about 12.4 clocks) leaks, so the THD read 1.2 to 6.9 dB worse than a fit of a
later record gives (the tone runs of the CI run of 337015f, both cores
extracted). The bench now takes 118 samples through a Hann window and
starts the tone with a kick sized from two runs, which cuts the ring by 16 dB.
A kick of 1.65 times the amplitude for three half periods, from the envelope
alone, cut it by only 10 dB. A kick that began with a step of a quarter of the
tone's amplitude at the reset release stopped ngspice with "timestep too
small" at 302 ns at fast, so the kick starts and ends on its own zero
crossings.

Start-up with a 1 ns step limit
-------------------------------

A 1 ns step limit on the start-up bench's clocked record stopped with
"timestep too small" at 5.26 us at fast (node vdda) and moved the figure by
one clock at typ and slow (commit 4c0b4ec, both cores extracted), so that
record keeps 0.5 ns.

An earlier reset release stopped the ripple bench
-------------------------------------------------

Releasing reset at 100 ns in place of 300 ns, with the response step and the
ripple record six cycles earlier, would have cut about 12 CPU-minutes from the
sign-off. The ripple bench then stopped on one mismatch sample at fast with
"timestep too small" on node vdda at 104 ns, on the reset edge (signoff sim
ripple with two samples at each corner, commit b39cc40 with the release
moved, both cores extracted), so both benches keep the release at 300 ns.

KLU overflow on the loop bench
------------------------------

With ``.option klu`` the loop bench stopped at typ on a numerical overflow
("out of range for \*") in its ac analyses, while slow and fast gave the same
margins as the default solver (signoff sim loop, commit 61b4adb with the
option added, both cores extracted). The loop bench keeps the default solver.

A gap minimum alone missed a bypassed delay stage
-------------------------------------------------

With one of phase 1's three delay gates bypassed, the logic bench still saw a
PHI1-to-PHI2 gap of 0.529 ns with the kit's fast Liberty (0.804 ns at typical,
1.250 ns at slow), above the 0.3 ns minimum (python3 tb/logic/run.py on
commit a7dd4e6 with tests/faults/removed_non_overlap_delay.patch applied). The
two halves of clkgen are drawn alike, so the bench now also requires the two
gaps, and the two delayed-phase lags, to agree within 50 ps. The clean design
differs by 13 ps at most, and the bypassed stage by 85 ps or more.

Zero delays in the kit's Verilog
--------------------------------

Every specify delay in the kit's standard-cell Verilog is zero, Icarus refuses
the file as a whole ("ifnone with an edge-sensitive path is not supported"),
and OpenSTA's write_sdf leaves the arc that it cuts in the cross-coupled NOR
loop at zero. The logic bench therefore compiles only the cells that clkgen
uses, and writes its own SDF from report_dcalc on every arc at each Liberty
corner. It gives a typical gap of 0.933 ns, against 0.949 ns from the
transistor gap bench in the CI run of 29cf0ad.

The clock tree builder and dont_touch
-------------------------------------

With every clkgen cell dont_touch, the stock flow stopped in clock tree
synthesis with ODB-0370, first on the synchroniser flops' clock pins and then
on the phase select gate and its inverter, because the tree builder follows
CLK through the phase logic. The clock drives two flops and one gate,
so flow/config.mk names CLK alone as the tree's root, where the tree builder
finds a single sink and builds nothing.

Open power pins on dont_touch cells
-----------------------------------

global_connect skips dont_touch cells (ODB-0383), so the first routed clkgen
had no cell's VDD or VSS pin on a net. flow/dont_touch.tcl now connects the
power pins before it marks the cells, and flow/run.py fails on any ODB-0383.

Unit inverters on a 0.3 pF load
-------------------------------

The first flow run reported two max-capacitance violations on the
sg13g2_inv_1 drivers of PHI1B and PHI2B, because the SDC gave them the 0.3 pF
of the transistor gap bench. No switch reads those two phases, so the SDC now
gives them 20 fF, and the flow reports no electrical violation.

The model bench's settling fit stopped at a crossing
----------------------------------------------------

The first settling fit of the model bench took the error from its last pass
above 10 % to its first pass below 0.2 %. Core 1's step at the phase 1
feedback factor crosses its final value early, so the fit found 0.16 ns in
place of about 2.6 ns (core_settle bench at slow, extracted core, the first cut
of measure/model.py before commit 02378c6). The fit now takes the envelope of
the error from the right, the largest error at or after each instant.

The model's stand-alone clock drifted at fast
---------------------------------------------

The model's own phase source waited each gap and delay in turn, and each wait
was rounded to the 1 ps time precision. With the fast corner's 0.6507 ns gap
the period came out 31.248 ns, so the two tones left their bins and every
level of the two-tone sweep showed products near -53 dBc (make sweep-twotone
at commit a0e97f8). Each edge is now placed from the start of its cycle, with
a time precision of 1 fs.

A larger vbpf capacitor slowed the bias start-up
------------------------------------------------

Doubling ``xcfp`` to 1.9 pF for the supply rejection at fast took the bias
start-up at slow from 1.48 to 2.45 us, against the 2 us row (biasstart at
c83d6c0, schematic). At power-up ``vbpf`` sits at VDDA on the capacitor, and the
beta multiplier has to pull it down through the 100 kohm of ``xrfp``. The
start-up node now drives a switch across ``xrfp`` (``xms5``), which gives 1.25,
1.27 and 1.04 us at typ, slow and fast (biasstart at 20079ff).

The start-up bench stopped at fast on a clock edge
--------------------------------------------------

With the wider VCMR filter and the larger ``xcfp`` of the supply-rejection
work, the start-up bench stopped at fast with "timestep too small" on node vdda
at 354 ns, on a clock edge (``signoff sim ... startup`` at 96d60f1 merged with
main). The supplies reached the filter through 0.5 ohm with no capacitance,
so the vdda node was as stiff as the 0.5 ohm let it be. Trapezoidal damping
(xmu 0.45) let that run pass the edge but stopped the landed circuit at 135 ns
in the same way, so the solver was left alone. The bench now decouples each
supply at the pins with 100 pF, as a board would, which takes 50 ps off the
10 ns ramp's shape and nothing off the 1 MHz ripple.

A loop that resumed an aborted run
----------------------------------

The first cut of the start-up bench's check loop resumed a run that ngspice
had aborted. Each resume started the aborted run again at once, so the loop
never ended. The loop now leaves as soon as a run stops short of its check
point, and the bench then fails on the error as before.

A start-up switch across the VCMR filter stopped the response bench
-------------------------------------------------------------------

A switch across the VCMR filter, driven from a second start-up node with two
small inverters, took the start-up time from 7.44, 9.06 and 5.97 us to 4.44,
5.94 and 3.16 us at typ, slow and fast (startup bench, commit 454e0ce) for
1.7 dB of common-mode rejection at fast. In the CI run of 13756bd the response
bench then stopped at fast with "timestep too small" on vdda in mismatch
sample 6, and with 100 pF of supply decoupling added it stopped there again and
also at fast and 70 C (``signoff sim ... response --samples 6`` at 13756bd
with the capacitors). The switch was taken out again, and the start-up at slow
keeps 0.94 us of margin against the 10 us row.

A looser tolerance stopped the tone bench
-----------------------------------------

With trapezoidal integration at reltol 1e-3 the tone bench stopped at fast
with "timestep too small" on node vdda at 1.79 us, and at 3e-4 it stopped at
slow on vdda at 303 ns, on the reset edge (direct runs of the CI decks of
a78dc36 with the tolerance changed). The tone's harmonics lie 76 to 92 dB under
the tone, so the looser tolerance also read solver error as THD where it ran.
The bench keeps reltol 1e-4.

The ripple bench reads the common-mode rejection from a settling record
-----------------------------------------------------------------------

The ripple bench fits one ripple period (32 samples from cycle 24) while the
output common mode still decays by about 400 uV, with time constants of about
60 cycles (the VCMR filter's 0.33 Mohm and 6 pF) and about 20 cycles. The
1 MHz line on it is only 38 to 80 uV. Over one period such a decay cannot be
told from the tone by any drift term we tried, so the figure depends on where
the record falls. At fast the bench reads 42.49 dB, where a 7.8 us run of the
same deck reads 41.79 to 41.85 dB from windows after cycle 40, and with the
reset released seven cycles earlier and the record moved with it the bench
read 41.29 dB (doc/solver.rst). At slow the bench reads low instead, 46.28 dB
against 46.81 to 46.96 dB. The project's 40 dB row is met in every case, but
the margin at fast is about 1.8 dB and not 2.5 dB. The record was left where
it is, so the figure stays comparable with earlier runs. A figure that does not
move with the record needs about two ripple periods. Fitted with an
exponential drift, 64-sample windows of the long run read 41.80 to 41.89 dB at
fast from cycle 20 on.

A looser truncation tolerance stopped the response bench at fast
----------------------------------------------------------------

With ``trtol=14`` in place of the default 7 the response bench needed 23 to
30 % fewer iterations at typ and slow, but at fast it stopped with "timestep
too small" on vdda, at 0.98 us with the bench of f3380b4 and at 104 ns, on a
clock edge in reset, with the reset released at 81.25 ns (4bd6fc8), each with
the option added. The bench keeps the default.

An early reset release stopped the response bench at ff and 0 C
----------------------------------------------------------------

With the reset released at 81.25 ns in place of 300 ns, and the step moved
seven cycles earlier with it, the response bench ran at typ, slow and fast
but stopped at ff, 1.32 V, 0 C with "timestep too small" on vdda at 104 ns,
the first rising clock edge after the release (``signoff sim ... response`` at
4bd6fc8). The bench keeps the release at 300 ns and takes its savings from
the record after the step.

The VCMR start-up switch's wiring cost common-mode rejection
------------------------------------------------------------

The first layout of the timed VCMR start-up switch put ``xms6`` at the far end
of the CMFB's NMOS row and its driver among the bias rows. The ripple bench
then read 47.43, 45.27 and 41.52 dB of common-mode rejection at typ, slow and
fast, against 48.51, 46.28 and 42.49 dB without the switch (``signoff sim ...
ripple --samples 0`` at 3b5aace, both cores extracted). VCMR's track in that
row had been stretched to the row's end, past the CMFB's ``nrd`` and ``cmc``
(2.2 fF more in Magic's extraction), and VCMO gained 10 fF to IBP2. With ``xms6`` first in the row the reference pair
moved, VCMR's coupling to the pair's drain node fell from 15.9 to 8.7 fF, and
slow lost 2.8 dB (48.16, 43.49 and 41.69 dB at 21e6618), because the output
common mode reads a sum of paths that nearly cancel. The devices now sit where
they move no existing track, column or capacitor, and the ripple bench reads
48.65, 46.17 and 42.22 dB (541e09d).

A long hold on the VCMR start-up switch kept VCMO low
-----------------------------------------------------

With the timed switch's first sizing (0.94 pF on ``delay``), which held VCMR on
VCMO until about 6 us after the ramp at typ, VCMO stayed 5 to 6 mV below its
level without the switch for as long as the switch was on, and the start-up
bench read 5.50 us at typ, set by VCMO's own 5 mV band (``signoff sim ...
startup`` at 3b5aace, typ only). The cause was not found. The capacitor is now
0.29 pF and the switch lets go sooner, which gives 4.78 us at typ (541e09d).

The ripple bench stopped at fast with the start-up sense on VCMO
----------------------------------------------------------------

With the gate of the filter's start-up sense device (``xms8``) moved from VCMR
to VCMO, the ripple bench stopped at fast with "timestep too small" on node
vdda at 1.29 us (``signoff sim ... ripple`` on the extracted cores of that
change, fast_1p32V_70C). Typ and slow ran. Supply decoupling at the pins, as
the start-up bench now has, was not tried on the ripple bench. That sense
device was part of the first start-up aid (doc/attempts/startup_aid_1.rst),
which was taken out.
