Error budget
============

The centre frequency may move 2 % and Q 10 % before the specification's rows
fail, and both must hold untrimmed over corners and mismatch. We split that
room among the error sources below before sizing anything, and each block was
then sized to its share. The numbers in the tables come from the charge-domain
model in ``sizing/budget.py`` (run as ``python3 -m sizing.budget``), which
conserves the charge of each summing-node island phase by phase with a finite
OTA gain, a share of each output step left unsettled, and scaled capacitors.
Its ideal case gives 4.000 MHz, Q 5.00 and 0.0 dB, the design point.

Model sensitivities
-------------------

=================================  ==========  =======  =========
Case (python3 -m sizing.budget)    f0 error    Q error  gain
=================================  ==========  =======  =========
A0 50 dB                           -0.55 %     -2.7 %   -0.29 dB
A0 60 dB                           -0.18 %     -0.85 %  -0.09 dB
A0 70 dB                           -0.06 %     -0.27 %  -0.03 dB
settling error 0.1 %               -0.09 %     +0.33 %  +0.02 dB
settling error 0.4 %               -0.35 %     +1.3 %   +0.08 dB
settling error 1 %                 -0.88 %     +3.4 %   +0.19 dB
settling error 3 % (40 MHz clock)  -2.6 %      +10.9 %  +0.60 dB
C4 +0.1 %                          +0.05 %     +0.05 %  0.00 dB
C5 +0.1 %                          +0.06 %     -0.05 %  0.00 dB
C6 +0.1 %                          0.00 %      -0.10 %  -0.01 dB
C_I1 +0.1 %                        -0.06 %     +0.05 %  0.00 dB
=================================  ==========  =======  =========

A summing-node parasitic of 10 % of C_I moves nothing with an ideal OTA,
which is the point of the stray-insensitive branches. With finite gain it
only adds to the (1 + C_total / C_I) / A term, which the gain row already
carries at the real summing-node capacitance.

Centre-frequency and Q budget
-----------------------------

===========================  ==========  ======  ===================================================
Source                       f0          Q       Held by
===========================  ==========  ======  ===================================================
finite DC gain               0.2 %       1 %     A0 at least 60 dB over the output swing, every corner
GBW, incomplete settling     0.4 %       1.5 %   settling error at most 0.4 % in 11 ns
slew                         0.1 %       0.5 %   output branches at least 0.6 of the tail
switch resistance            0.15 %      0.5 %   series on-resistance (plate plus summing node) 400 ohm
common-mode settling         0.1 %       0.5 %   CM loop unity gain at least 100 MHz, 60 degrees
cap_cmim mismatch, 3 sigma   0.1 %       0.3 %   unit 8.05 um square, 1 % over the square root of area
quantisation                 0.02 %      0.08 %  ``python3 -m sizing.caps``, against the predistorted centre
parasitics                   0.2 %       1 %     bottom plate on the signal side
margin                       0.73 %      4.6 %
specification                2 %         10 %
===========================  ==========  ======  ===================================================

The first transistor runs centred low, by 0.6 % at typical, 1.8 % at slow and
0.3 % at fast (response bench, schematic), mostly incomplete settling at slow,
where the OTA reaches about 143 MHz rather than 174 MHz. The capacitor ratios
are therefore predistorted for a centre 1.0 % high (4.040 MHz, Q 5, 0 dB), the
middle of that spread, so that each corner keeps margin on both sides; the
quantisation row above is taken against that centre.

The settling share sets the OTA. A settling error of 0.4 % needs
``exp(-2 pi beta GBW t) = 0.004``, so with t = 11 ns of linear settling
(15.6 ns less the slow corner's non-overlap gaps, early-to-late skew and slew)
and beta = 0.46, the OTA needs a unity-gain frequency of 174 MHz at the slow
corner with its real load. The load per side of core 1 while K4 transfers is
the K5 sampling capacitor (1.28 pF), the CMFB sense gates, the next integrator's
boot cells and wiring, plus (1 - beta) C_I.

The switch resistance adds a real pole in series with the closed-loop OTA. For
two real time constants the residual at t is
``(tau_ota exp(-t / tau_ota) - tau_sw exp(-t / tau_sw)) / (tau_ota - tau_sw)``.
With tau_ota = 2.0 ns and tau_sw = R C4 = 400 ohm x 1.18 pF = 0.47 ns the residual
grows from 0.41 % to 0.54 %, worth about 0.1 % of f0. The project's own row holds
the bootstrapped plate switch alone to 400 ohm at every corner, and the
summing-node switch adds about 170 ohm at the slow corner, so the series value
can reach 570 ohm there. At 0.67 ns that residual is 0.61 %, still inside the
switch share plus the settling share.

Capacitor mismatch uses the kit's figure of 1 % over the square root of the area
in um2. A K4 capacitor of 12 units is 778 um2, so sigma is 0.036 % and three
sigma 0.11 %, which the sensitivity table turns into about 0.06 % of f0 and
0.06 % of Q for each capacitor. Adding the four ratio capacitors in power gives
the 0.1 % and 0.3 % shares.

Power budget
------------

=======================================  ==============  ===========================================
Block                                    Design current  Measured at typical (schematic, block bench)
=======================================  ==============  ===========================================
OTA, two (tail 260 uA, branches 160 uA)  2 x 580 uA      2 x 670 uA (gain boosters included)
CMFB, two                                2 x 150 uA      2 x 148 uA
bias, references and VCMO buffer, two    2 x 60 uA       see the datasheet
clkgen, switch drivers and bootstraps    180 uA          see the datasheet
reserve                                  40 uA
design budget                            1.8 mA          the specification's limit is 3.6 mA
=======================================  ==============  ===========================================

The OTA needs cascode gain boosters because the kit's short NMOS devices have
an intrinsic gain of only 15 to 25 at 0.2 to 0.3 V of drain voltage, which left
a plain folded cascode at 42 dB. The boosters and the tail's margin over the
design split cost about 90 uA per OTA. The CMFB's sense and reference branches
were then doubled to 18 uA a device, so that the source degeneration that
linearises them does not widen the common-mode offset under mismatch
(doc/failures.rst). Together these take the whole filter above the 1.8 mA
design budget. The core alone draws 924.6 uA at typical against 854.0 uA before
the CMFB change (ngspice operating point of the cmshift deck, with its load,
schematic), and the whole filter's current is the tone bench's idd_ma, against
the specification's 3.6 mA.

For settling at slow the OTA's main currents were then raised by 1.29 and its
boosters doubled (see the settling section below). The whole filter draws
2.32 mA at typical and 3.03 mA at fast (response bench, 0fccf38, schematic),
against 1.93 and 2.49 mA before.

Switches at the slow corner
---------------------------

The signal plates swing from about 0.39 to 0.69 V. At ss, 1.08 V and 0 C the
kit's NMOS threshold with about 0.6 V of source-to-bulk voltage is close to
0.6 V, and a PMOS sees under 0.1 V of overdrive at these levels, so a
transmission gate cannot reach 400 ohm at a usable size. The eight plate
switches are therefore 20/0.13 um NMOS with a clock-bootstrapped gate. The boot
capacitor (296 fF) is divided by a 64 fF capacitor from the gate to VSS, so the
gate rises by 0.71 to 0.77 V over the plate at the slow corner and by 0.90 to
0.96 V at the fast corner. The divider holds the gate below 1.65 V above VSS at
1.32 V, which the rule for device stress needs.

``tb/blocks/switch_ron.sp`` measured the on-resistance over the swing at five
plate voltages (schematic, block bench):

=================================  ===========  =============
Corner                             ron_max_ohm  vmax_device_v
=================================  ===========  =============
slow (ss, 1.08 V, 0 C, wcs)        236          1.41
typical                            96           1.50
fast (ff, 1.32 V, 70 C, bcs)       61           1.60
ss with bcs passives               277          1.40
ff, 70 C, 1.08 V                   117          1.40
=================================  ===========  =============

The switch therefore conducts across the whole output swing at the slow corner
with 40 % margin on its share.

Settling in the running filter
------------------------------

The settle bench (``tb/settle.sp``, ``measure/settle.py``) runs the filter with
the tone bench's 0.6 Vppd tone and then holds four phase 1 and four phase 2
periods for six clocks each, with the input frozen over each held phase. A
held phase ends where its transfer settles, and nothing before the normal end
of the phase sees the hold, so the difference between the two is the settling
error at the sampling edge. The sampling edge is the fall of the phase that
opens the summing-node switches, about 1 ns after the clock edge.

At the slow corner core 1 is the core that settles worst. It transfers in
phase 2 with the lower feedback factor and the K5 sampling capacitor on its
outputs. Its residue decays with one time constant from the sampling edge out
to 50 ns, so what is left at the sampling edge is one slow mode and not a small
separate tail. The figures below are from the settle bench at slow_1p08V_0C
(schematic), first with the OTA as it was (456d4d3) and then with its currents
raised (0fccf38):

=====================================  ==========  ==========
Figure                                 456d4d3     0fccf38
=====================================  ==========  ==========
core 1 error at the sampling edge, mV  9.46        4.52
core 1 largest error over step         6.6 %       3.4 %
core 1 time constant of the residue    3.68 ns     3.04 ns
core 2 error at the sampling edge, mV  0.68        0.18
core 2 largest error over step         0.31 %      0.08 %
output error at phase 2, mV            1.26        0.59
=====================================  ==========  ==========

The largest steps in a held phase were about 200 mV for core 1 and 220 mV for
core 2 in these runs. With the holds from cycle 24 they are 211 to 214 mV and
229 mV (doc/solver.rst). The filter output, which core 2 holds in phase 2 while K4 samples it,
is the last row. At typical and fast core 1 leaves 0.73 and 0.13 mV (0.61 and
0.12 % of a step) with the faster OTA (settle bench, fa35d62, schematic).

The loop bench explains the slow mode. Core 1's phase-2 loop gain at slow
crosses unity at 60.7 MHz with 101 degrees (loop bench, 5d158e4), but a fit of
two poles, one zero and a high pole to it (1e5 to 1.5e9 Hz, 0.02 rms in log)
puts a doublet with its zero at 94 MHz and its pole at 165 MHz. The lead of the
doublet lifts the crossing and the margin, while the closed loop keeps a pole
at 42 MHz (3.8 ns), which is the time constant seen in the transient. A step
through the fitted loop leaves 4 % after 11 ns. The margin above 90 degrees is
therefore not a reserve, and the settling row of this budget should be read
from the closed-loop pole or from the settle bench rather than from the
crossing.

The OTA's main currents are now 1.29 times what they were (tail 360 uA,
branches about 210 uA) and its boosters carry twice the current. The crossing
at slow rose to 78.2 MHz, but the closed-loop pole only to 49 MHz, because the
doublet moved just from 94 and 165 MHz to 98 and 181 MHz. The boosters' own
speed rose by about half, so they are not what sets the doublet. Core 1 still
leaves 3.4 % of a step at slow, far over the 0.4 % share, but f0 now keeps half
of its window at every corner and crossing that was run:

=========================  ==========  ======  ============
Corner (response bench)    f0, MHz     Q       supply, mA
=========================  ==========  ======  ============
ss, 1.08 V, 0 C            3.993       5.16    1.83
ss, 1.08 V, 70 C           3.985       5.18    1.97
tt, 1.20 V, 27 C           4.030       5.00    2.32
ff, 1.32 V, 70 C           4.034       4.98    3.03
ff, 1.32 V, 0 C            4.035       4.97    2.85
ff, 1.08 V, 70 C           4.030       4.97    2.94
ff, wcs passives           4.023       5.02    2.27
=========================  ==========  ======  ============

The last row is ff, 1.32 V and 70 C with the passives at wcs, from a corner
added for the run (fa35d62) and read with the fast corner's alive windows. The
opposite crossing, ss with bcs passives, found no transient operating point.

Before the change f0 was 3.953 MHz at slow and 3.938 MHz at ss, 1.08 V and
70 C, with Q 5.32 and 5.37. The fast corners now sit 0.12 % inside the upper
half window, so a further gain in settling at slow has to come with a smaller
predistortion of the capacitor ratios (sizing/caps.py). The response runs are
``signoff sim ... response --samples 0`` on 0fccf38, schematic.

Alive windows
-------------

Every transient bench checks that the filter is alive before it prints a
figure, so that a dead core or a filter held in reset gives no figure rather
than a wrong one. The check reads the record at the bench's sample instants
(the end of phase 2) and over one clock period before the first of them, and
refuses it when any row below fails. The corner is taken from
``SIGNOFF_CORNER``, and a record from an unknown corner is refused.

==============================  ========================================  =============================
Quantity                        Window                                    Refuses
==============================  ========================================  =============================
supply current, VDDA plus VDDD  nominal less 0.3 mA to 1.5 times nominal  a dead core (about 1 mA less)
VCMO of each core               nominal ±60 mV                            a dead or misbiased reference
VCMI of each core               nominal ±40 mV                            a dead or misbiased reference
output common mode, each core   its VCMO ±50 mV                           a CMFB that does not hold
each summing node               its core's VCMI ±70 mV                    an OTA that does not hold
RST                             below 0.2 VDDD                            a filter held in reset
PHI1 and PHI2                   above 0.8 and below 0.2 VDDD each cycle   a stopped clock
==============================  ========================================  =============================

Reset alone passes every analog row, because it ties the summing nodes to VCMI
and the CMFB holds the shorted outputs at VCMO. Only RST and the phases show it.

The nominal values are those of the running filter at the sample instants,
from the response bench without mismatch (``signoff sim ... response``, commit
083aad0 with the OTA at 1.29 times its first currents, schematic). VCMI is the mean of the two cores, which differ by 3.5 to
5 mV in the running filter. VCMO stands about 13 mV higher than in reset,
because at the sample instant it is still recovering from the plates' charge
(doc/failures.rst).

===============  ======  ======  ========  ====
Corner           VCMO    VCMI    current   VDDD
===============  ======  ======  ========  ====
typ_1p20V_27C    563 mV  251 mV  2.32 mA   1.20
slow_1p08V_0C    569 mV  255 mV  1.83 mA   1.08
fast_1p32V_70C   557 mV  248 mV  3.02 mA   1.32
===============  ======  ======  ========  ====

The summing-node window follows from the way the two cores share their
common mode. K4 rests on VCMO2 and samples core 2's outputs, so every cycle it
carries core 2's output common-mode offset (off2, its output common mode less
VCMO2) into core 1's summing nodes, and K5 does the same the other way. The fit
over the CI run of bf2a6cb (doc/failures.rst) gave

- s1 - VCMI1 = 0.95 off2 + 14 mV
- s2 - VCMI2 = -0.99 off1 - 15 mV

The project's own row cm_offset_mismatch lets a core's offset reach 50 mV
either way, so a summing node can sit 0.99 x 50 + 15 = 64.5 mV from its VCMI
in a filter that works, and we take 70 mV. The earlier 30 mV window refused
sample 4 of that run at 30.6 mV.

A wider window must still keep the OTA in its input common-mode range. We
moved the summing nodes of one core from VCMI in a DC sweep (the core in the
servo of ``tb/blocks/core_offset.sp``, ngspice alone, commit 070f75c,
schematic) and read where the tail device or the input pair leaves saturation
(VDS at its VDSAT):

===============  ======================  ======================
Corner           upper edge, tail        lower edge, input pair
===============  ======================  ======================
typ_1p20V_27C    beyond +300 mV          beyond -300 mV
slow_1p08V_0C    +188 mV                 beyond -300 mV
fast_1p32V_70C   beyond +300 mV          -233 mV
===============  ======================  ======================

So 70 mV leaves at least 118 mV to the nearest edge, at the slow corner.

The reference and current windows come from the spread under mismatch. Over
the ten fixed-seed samples of the response bench at typical (``signoff sim ...
response --samples 10``, commit 070f75c, schematic) the running filter's VCMO
lay 20 mV below to 27 mV above its nominal value, VCMI 8 mV below to 10 mV
above, and the supply current 1.855 to 1.992 mA, with the OTA at its first
currents (1.93 mA nominal). VCMO and VCMI follow the
reference stack's current through its resistors, so they move together. The
windows are more than twice the worst sample on each side, and the current
floor sits 0.22 mA under the lowest sample and 0.7 mA above a filter with one
core dead. In the same run the worst summing node sat 27.9 mV from its VCMI
and the worst output common mode 43.7 mV from its VCMO, both in sample 1, and
every sample was alive.

The start-up bench applies the same check to every clock cycle of its records
and adds two conditions. VCMO and VCMI of each core must lie within 5 mV of
their values over the last microsecond of the record and the supply current
within 3 %, and at least 5 us of started record must follow. A reset that is
never released therefore reads as a filter that has not started. The slow
ramp runs with the clock held, so only the cores and bias start and RST and
the phases are not judged there.

At the fast corner the bench reads 6.81 us after the 10 ns ramp and 2.66 us
after the 10 us ramp (``signoff sim ... startup`` at fast_1p32V_70C, commit
5f8227c, schematic). The slow tail of VCMO sets both. After the 10 ns ramp the
filter passes the alive check from 4.7 us and the supply current is within 3 %
from 4.0 us, but VCMO1 enters its 5 mV band only at 6.8 us.
