Supply rejection
================

Each core makes its own references from VDDA, and the CMFB holds the core's
output common mode on VCMR. Whatever ripple VCMR carries therefore appears
on the output common mode almost one to one, and the specification's row for
common-mode rejection (``ripple.psrr_cm_db``, 10 mV at 1 MHz on both supplies)
is in practice a row on VCMR. The differential output rejects the ripple by
more than 100 dB, because both halves of each core see the same supply.

Ripple path
-----------

VCMR is the top of a resistor stack fed by the bias cell's PTAT current
(``xmr`` and its cascode ``xmrc``). At 1 MHz that current carries about 0.07 %
of the VDDA ripple (``ip1_ripple_pct`` of the biasripple bench), which is
0.4 mV at the top of the stack before any filtering. The 2.6 pF capacitor on
the stack (``xcr``) makes a pole near 0.3 MHz, which leaves about 0.2 mV.
Filtering the bias lines does not remove it. A 0.6 pF capacitor from the
cascode gate line (``vbpc``) to VDDA moved VCMR's ripple only from 0.212 to
0.203 mV (biasripple at typical, 67501fb plus the capacitor). A separate
1 Mohm and 0.6 pF filter that held ``xmr``'s gate to VDDA raised the stack's
ripple from 22 to 51 mV per volt at fast (the corepsrr deck with 0.55 pF loads,
f0fa340 plus the filter), so the source's gate ripple partly cancels another
path and is better left alone.

Two further paths couple VDDA straight into VCMR by capacitance. The CMFB's
reference pair has its drains on a PMOS diode, which moves with VDDA, and its
gate-to-drain capacitance injects that into VCMR. The VCMO buffer's input
device does the same from its mirror node. Each of these adds about as much as
the filtered stack current when VCMR has 1 pF on it.

The fix
-------

VCMR is now a filtered copy of the stack top (``vcmr_stack``). A resistor
(``xrvf``) and a capacitor (``xcvf``) add a pole near 0.1 MHz. They were 0.5 Mohm
of rhigh and 3 pF, and are now 0.33 Mohm of rppd and 6 pF (see the margin at
fast, below).
The resistor carries no DC current, because only gates hang on VCMR, so it
costs no accuracy. The capacitor is large because of the reference pair's
coupling, which only a larger capacitance on VCMR dilutes. The VCMO buffer
takes its input from ``vcmr_stack`` rather than from VCMR, because its input
device's coupling doubled the output ripple when it sat on the filtered node.
VCMO and VCMR still agree at DC, since no current flows in ``xrvf``.

At start-up VCMR lags VCMO by the filter's time constant, and the output
common mode follows VCMR, so the filter sets much of the start-up time against
the 10 us row. With rhigh the time constant was about 1.6 us at typical,
2.2 us at slow and 1.1 us at fast. The rppd resistor keeps 2.2 us at slow and
gives about 2.0 us at typical and 1.8 us at fast. A switch across ``xrvf``
holds VCMR on VCMO for the first microseconds after power-up (see the
start-up switch, below).

Results
-------

The block benches are ``tb/blocks/bias_psrr.sp`` (bench ``biasripple``, the
bias cell alone with diode loads) and ``tb/blocks/core_psrr.sp`` (bench
``corepsrr``, one core with its capacitors and a DC servo, small signal at
1 MHz). Both are schematic runs with ``signoff sim``.

====================================  ==========  ==========  ==========  ==================
Figure                                slow        typical     fast        run
====================================  ==========  ==========  ==========  ==================
VCMR ripple before, mV                0.197       0.212       0.233       biasripple, 67501fb
VCMR ripple after, mV                 0.012       0.019       0.033       biasripple, 456d4d3
output CM rejection after, dB         52.1        49.4        46.0        corepsrr, 456d4d3
====================================  ==========  ==========  ==========  ==================

The clocked ripple bench (``signoff sim ... ripple --samples 0``, netlists of
456d4d3, schematic) confirms it at every corner:

====================================  ==========  ==========  ==========
Figure                                slow        typical     fast
====================================  ==========  ==========  ==========
psrr_cm_db, before (67501fb)          35.6        33.0        31.7
psrr_cm_db, with the filter           52.1        49.6        45.9
psrr_diff_db, with the filter         103.3       106.1       106.0
====================================  ==========  ==========  ==========

With the faster OTA of 0fccf38 the ripple bench gives 44.7 dB at fast
(fa35d62). Over the crossings the small-signal bench gives 47.9 dB at ss,
1.08 V and 70 C, 43.3 dB at ff, 1.08 V and 70 C, 46.4 dB at ff, 1.32 V and
0 C, 48.2 dB at ss with bcs passives and 45.4 dB at ff with wcs passives
(corepsrr, fa35d62, schematic).

The small-signal bench agrees with the clocked one where both were run on the
same netlist. With the first version of the filter (1 Mohm and 1 pF, f0fa340)
the ripple bench gave 46.4 dB at slow and 39.3 dB at fast, and the corepsrr
deck with 0.55 pF loads gave 43.0 and 39.3 dB.

Reference levels over temperature
---------------------------------

An earlier version of the bias cell, with the beta multiplier's resistor in
rppd, left VCMR 87 mV high at ss and 70 C and 83 mV low at ff and 0 C. Since
that resistor was changed to rsil the crossings are much closer. The DC levels
below are from the biasripple bench at each corner with the temperature moved
(``--at temp=0,27,70``, 67501fb, schematic).

===========  ===========  ===========  ===========
Process      0 C          27 C         70 C
===========  ===========  ===========  ===========
ss, 1.08 V   0.559 V      0.547 V      0.531 V
tt, 1.20 V   0.565 V      0.553 V      0.538 V
ff, 1.32 V   0.565 V      0.554 V      0.543 V
===========  ===========  ===========  ===========

VCMR now spans 0.531 to 0.565 V, and VCMI 0.243 to 0.258 V. The remaining
drift is a falling slope of 0.3 to 0.4 mV per kelvin at every process corner,
so the stack wants a small PTAT term rather than a CTAT one. Moving part of
the stack from rhigh to rppd would flatten the slope but widen the process
spread by about as much, so the stack is unchanged for now.

Filter fed from VCMO, and the drawn core
----------------------------------------

Charging the filter's 3 pF from the current-fed stack sagged VCMO and VCMI for
microseconds after power-up, which took the start-up at slow to 11.9 us, so the
filter now hangs from the buffered VCMO (commit bb28403). On the schematic that
gave 41.5 dB at fast (ripple bench, schematic, the netlist of bb28403).

The drawn core
--------------

With both cores drawn and extracted the rejection fell to 33.9, 38.8 and
30.8 dB at typ, slow and fast (CI run of 337015f). On the corepsrr bench at
typ the extracted core of 398abc1 gave 33.2 dB on the output common mode,
35.0 dB on VCMR and 20.6 dB on VCMO, against 44.0, 44.8 and 30.9 dB on the
schematic. VCMO follows the stack top (``vcmr_stack``), which carried 19 dB more
ripple than on the schematic.

The cause is the wiring between the nets that must ride on VDDA and the quiet
references. The filtered gate of the stack's current source (``vbpf``) is held
to VDDA only by the 0.94 pF capacitor ``xcfp``, and in the drawn core it also
had 39 fF to ``vcmiref``, 22 fF to VSS and 13 fF to ``vbn``, so it no longer
followed VDDA exactly and the stack current carried the difference. VCMR had
28 fF to VDDA against its 3 pF filter capacitor, and ``vbnf`` had 29 fF to
``vbp``. The columns and the capacitor channel's tracks were in name order,
which put these nets side by side. doc/layout.rst gives the share of the
output's ripple that each coupling carried.

The fix is in the layout. The PMOS bias lines (``vbp``, ``vbpf``) now come last
beside VDDA in the column and capacitor-track order, VCMR sits between VCMI and
VCMO, and VCMR, ``vbnf`` and ``vbpf`` keep a free track and column each side.
``xcbp`` and ``xcfp`` have their Metal5 bottom plate on VDDA, so the plate with
the larger stray sits on the supply that the gate follows. The cell grew from
133,317 to 140,491 um2. Spacing every reference and bias gate in name order was
tried first and gave 0.8 to 2.5 dB less at 158,050 um2.

=====================================================  ==========  ==========  ==========
Output common-mode rejection                           typ         slow        fast
=====================================================  ==========  ==========  ==========
corepsrr, name order (398abc1)                         33.2 dB     35.9 dB     30.3 dB
corepsrr, every reference spaced (1d3e0fa)             38.4 dB     43.3 dB     34.3 dB
corepsrr, grouped (05828f2)                            40.1 dB     45.8 dB     35.1 dB
ripple bench, name order (CI run of 337015f)           33.9 dB     38.8 dB     30.8 dB
ripple bench, grouped (05828f2)                        41.8 dB     45.8 dB     35.7 dB
=====================================================  ==========  ==========  ==========

Every row is from the extracted core. The corepsrr rows are that block bench
on one core, and the ripple rows are the whole filter with both cores
extracted and clkgen and swcap from their schematics, the 05828f2 row from
``signoff sim``. With these layouts the 40 dB margin was still missed at
fast. The couplings left at typ were VCMR to the CMFB's reference node (16 fF),
``vcmr_stack`` to the VCMO buffer's first stage (46 fF) and ``vbpf`` to the
substrate (24 fF), which no track order removes. A 1.9 pF ``xcfp`` in place of
0.94 pF raised VCMO's rejection by 2 to 4 dB, but the paths partly cancel and
the output common mode gave 37.7, 39.9 and 35.5 dB at typ, slow and fast
(corepsrr, commit 1d3e0fa with the larger capacitor), so it was not kept then.

Margin at fast
--------------

The 40 dB aimed at over the 20 dB row was met at typ and slow (40.9 and
44.1 dB, CI run of 29cf0ad) and missed at fast (35.4 dB). We split the fast
figure into its paths on the corepsrr bench, editing the extracted netlist of
e490b13 (35.1 dB there) one coupling or one gate at a time:

=========================================================  ==============
Path at fast, e490b13                                      Ripple, V/V
=========================================================  ==============
VCMO through the filter to VCMR                            0.012
CMFB reference diode to VCMR (device and 16 fF of wiring)  0.009
OTA bias currents (IBN1 and IBP1 paths, mostly cancelled)  0.005
output common mode, all paths                              0.017
=========================================================  ==============

The first two are at right angles, so they add to 0.014 V/V on VCMR. VCMO
carried 0.078 V/V, and most of it was the stack's own ripple, because the
drawn ``vbpf`` missed VDDA by 3.6 % and the stack current follows that error.
The VCMO buffer's own rejection added about 0.03 V/V, nearly at right angles
to it. With the stack's gate held ideally to VDDA in the edited netlist, VCMO
fell only to 0.056 V/V and the output gained nothing, and doubling the
buffer's tail current gained 0.2 dB, so the buffer's loop gain alone is not
the lever. The third path is the difference between two large terms. The
OTA's PMOS loads and tail follow IBN1, and its folding sinks follow IBP1,
whose mirror hangs from ``vbpf``. On the netlist of c83d6c0 each alone gives
36 to 40 dB at the three corners, and their sum depends on how far ``vbpf``
misses VDDA.

Four changes took fast above 40 dB (doc/attempts, supply_rejection_1 to
supply_rejection_3):

- ``xcvf`` is 6 pF, which halves the reference pair's coupling into VCMR.
- ``xrvf`` is rppd, sized for the time constant that rhigh gave at slow. rppd
  spreads by about 9 % over the corners where rhigh spreads by a factor of two,
  so at fast the pole sits 1.6 times lower than before.
- ``xcfp`` is 1.9 pF, which brings ``vbpf`` closer to VDDA. That lowers the
  stack's ripple and leaves the IBP1 path cancelling more of the IBN1 path. A
  switch (``xms5``) shorts ``xrfp`` while the start-up node is high, because
  the larger capacitor alone took the bias start-up at slow from 1.48 to
  2.45 us.
- The stack top keeps a free track and column on each side in the layout,
  which cuts its coupling to the VCMO buffer's ``vox`` and ``voy`` from 45.7
  and 20.6 fF to 21.9 and 7.3 fF. Both nodes ride on VDDA, and VCMO follows
  the stack top.

=====================================================  ==========  ==========  ==========
Figure, both cores extracted                           typ         slow        fast
=====================================================  ==========  ==========  ==========
ripple psrr_cm_db, CI run of 29cf0ad                   40.86       44.12       35.43
ripple psrr_cm_db, 20079ff                             46.66       46.98       41.19
ripple psrr_cm_db, aa989cf                             48.51       46.28       42.49
ripple psrr_diff_db, aa989cf                           80.54       84.31       81.38
corepsrr cm_psrr_db, e490b13                           40.13       45.83       35.14
corepsrr cm_psrr_db, 20079ff                           45.27       52.72       40.48
corepsrr cm_psrr_db, aa989cf                           47.45       57.07       41.80
corepsrr vcmr_psrr_db, aa989cf                         45.45       46.01       43.68
corepsrr vcmo_psrr_db, aa989cf                         26.90       28.31       24.87
=====================================================  ==========  ==========  ==========

The 20079ff and aa989cf rows are ``signoff sim signoff/suitebiquad.toml BENCH
--samples 0`` on those commits. The ripple bench reads the clocked filter and
corepsrr one core in small signal, and the two differ by up to 11 dB where the
rejection is above 45 dB, because what is left there is a sum of paths that
nearly cancel. Over the crossings corepsrr at aa989cf gives 40.96 dB at ff,
1.08 V and 70 C, 43.33 dB at ff, 1.32 V and 0 C, 49.85 dB at ss, 1.08 V and 70
C and 45.39 to 48.82 dB at tt from 0 to 70 C and 1.08 to 1.32 V (``--at
temp=0,70`` and ``--at vdd=1.08,1.32``). Each filter change alone gave less at
fast on edited extracted netlists: 35.9 dB with only the 6 pF capacitor and rhigh,
38.1 dB with the rppd filter and the old ``xcfp``. A 9 pF capacitor read 0.7
dB more on corepsrr at fast, but the ripple bench then stopped there with
"timestep too small" at a clock edge (attempt 1).

Start-up switch
---------------

With the plain filter the start-up bench read 7.44, 9.06 and 5.97 us at typ,
slow and fast against the 10 us row, because the output common mode, which
follows VCMR, came within 50 mV of VCMO only 3 to 5 us after VCMO itself had
settled (doc/solver.rst). An NMOS switch (``xms6``) now shorts ``xrvf`` after
power-up, so VCMR rises with VCMO.

The switch's gate (``hold``) is driven by an inverter from a node of its own,
``delay``. A 0.29 pF capacitor (``xcsd``) holds ``delay`` at VSS through the
supply ramp, and a long, narrow PMOS (``xms7``) with its gate on ``vbp``
charges it with 20 to 50 nA once the beta multiplier has started. On the bias
cell alone (schematic) ``hold`` falls below 0.3 V 2.6 to 5.8 us after a 10 ns
ramp. In the filter the output common mode still trails VCMO by up to 60 mV at
typ after the switch lets go, and that trail sets the start at typ and fast,
while VCMO's own 5 mV band sets it at slow. Nothing of the aid senses VCMR. In steady state
``delay`` sits at VDDA and ``hold`` at VSS, 0.55 V below the switch's source
and drain, so every bench that starts from its operating point sees the
switch off from its first time point. doc/attempts/startup_aid_1.rst describes
the earlier switch that sensed VCMR, and startup_aid_2.rst this one.

The layout puts the aid where it moves no existing track, column or capacitor.
The inverter and ``xms7`` close the bias rows, their nets take the last
columns and the last capacitor track, ``xcsd`` is the last capacitor placed,
and ``xms6`` follows the CMFB's reference pair, the last device on VCMR's
track in that row. The core grew from 144,165 to 146,530 um2 (CI run of a78dc36, and
``signoff run signoff/core.toml --only drc,lvs`` at 541e09d). Two earlier
placements lost 1 to 3 dB of common-mode rejection (doc/failures.rst).

============================================  ==========  ==========  ==========
Figure, both cores extracted                  typ         slow        fast
============================================  ==========  ==========  ==========
startup start_us, without the switch          7.44        9.06        5.97
startup start_us, with the switch             4.78        5.94        3.84
ripple psrr_cm_db, without                    48.51       46.28       42.49
ripple psrr_cm_db, with                       48.65       46.17       42.22
biasripple vcmr_ripple_mv, without            0.0229      0.0213      0.0272
biasripple vcmr_ripple_mv, with               0.0227      0.0210      0.0272
============================================  ==========  ==========  ==========

The rows without the switch are the CI run of a78dc36, and those with it
``signoff sim signoff/suitebiquad.toml BENCH --samples 0`` at 541e09d (the
biasripple row at 82b74e3, which has the same circuit and the same drawn core).
