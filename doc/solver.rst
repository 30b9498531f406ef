Solver settings and records
===========================

The clocked benches of the whole filter set the sign-off time, so each was
given the shortest record and the loosest solver settings that leave its
figures where they were. A change was kept only where no figure of the bench
moved by more than a tenth of its margin to the nearest limit, at any of the
three corners. The tables give the figures before and after each change. All
runs are ``signoff sim signoff/suitebiquad.toml BENCH --corner CORNER
--samples 0`` on the schematic of commit 67501fb, one ngspice thread each, in
copies of the project that differ only in the bench's deck. CPU times are the
user time of the run; several runs shared the machine, so they are good to
about 20 %.

Response
--------

Before: gear, SPARSE, reltol 1e-3, 0.2 ns step limit, step at cycle 40 and
128 samples (5.3 us). After: gear, KLU, reltol 1e-3, 0.2 ns, step at cycle 24
and 40 samples (2.0 us). The figures come from the two-pole fit of the sampled
step response in both.

===============  =================  ================  =================
Corner           f0, MHz            Q                 gain, dB
===============  =================  ================  =================
typ_1p20V_27C    4.01815 / 4.0182   5.0385 / 5.0384   0.0287 / 0.0287
slow_1p08V_0C    3.95629 / 3.9562   5.3059 / 5.3055   0.3905 / 0.3908
fast_1p32V_70C   4.03134 / 4.0313   4.9892 / 4.9891   -0.0367 / -0.0368
===============  =================  ================  =================

A run took 405 s of CPU before and 126 s after at typical (the second on the
same deck at commit 9e9f0c8), and 1113 s before for slow and fast together
against 136 and 126 s after.

The slow corner's margin on f0 is 36 kHz, so a tenth is 3.6 kHz. These
settings were tried and dropped:

- trapezoidal integration with a 0.5 ns step (1.9 times faster than gear at
  typical) moved f0 at slow by -5.1 kHz and Q by +0.029, and with a 0.2 ns step
  by -5.5 kHz and +0.039;
- gear with a 1 ns step moved f0 at slow by +5.6 kHz and ran no faster;
- gear with a 0.5 ns step stopped at fast with "timestep too small" at 0.48 us
  with KLU and at 1.51 us with SPARSE.

The short record keeps the figures because the fit uses the whole response
after the step. Gear, SPARSE and 0.2 ns with the short record gave 3.9562 MHz,
5.3058 and 0.3912 dB at slow.

Tone
----

Before: gear, SPARSE, reltol 1e-4, 0.2 ns. After: trapezoidal integration,
KLU, reltol 1e-4, 0.5 ns. The record (119 samples from cycle 110) is unchanged,
because a shorter settling time leaks the filter's own start-up ring into the
harmonic bins.

===============  =================  ===================  ===============
Corner           THD, dBc           output, Vppd         current, mA
===============  =================  ===================  ===============
typ_1p20V_27C    -81.50 / -81.58    0.58230 / 0.58227    1.9241 / 1.9244
slow_1p08V_0C    -68.68 / -68.64    0.59137 / 0.59140    1.5116 / 1.5118
fast_1p32V_70C   -82.61 / -82.62    0.58115 / 0.58113    2.4865 / 2.4868
===============  =================  ===================  ===============

A run took 1314 s of CPU before and 802 s after at typical.

Trapezoidal integration with reltol 1e-3 ran in 305 s at typical but read the
THD as -71.86 dBc, 9.6 dB worse, so the tone bench keeps 1e-4.

Ripple
------

Before: gear, SPARSE, reltol 1e-4, 0.2 ns, one run with 64 samples from cycle
60 (3.9 us). After: gear, SPARSE, reltol 1e-3, 0.2 ns, two runs of the same
sample, with and without ripple, each with 32 samples from cycle 24 (1.8 us),
and the second taken away from the first. KLU stopped at fast with "timestep
too small" at 1.23 us on the rippled supply, so this bench keeps SPARSE.

===============================  ====================  ====================
Run                              CM rejection, dB      differential, dB
===============================  ====================  ====================
typ_1p20V_27C                    33.16 / 33.18         106.3 / 105.7
typ_1p20V_27C, sample 1          33.32 / 33.23         59.66 / 68.41
typ_1p20V_27C, sample 2          33.12 / 33.16         59.70 / 64.66
slow_1p08V_0C                    35.73 / 35.83         103.4 / 100.6
fast_1p32V_70C                   31.89 / 31.84         106.4 / 106.4
===============================  ====================  ====================

The common-mode figures moved by at most 0.1 dB against a margin of 11.8 dB.
The differential figures under mismatch moved by 5 to 9 dB, and here the
earlier figure was the wrong one. Without ripple the same sample's differential
output still carried 6 to 15 uV of its start-up transient at 1 MHz over cycles
57 to 88, more than the ripple's own few microvolts (doc/failures.rst), so the
old record read the transient. The last ripple period of sample 1's old record
(cycles 89 to 120) gives 67.8 dB, near the new 68.4 dB. For sample 2 it gives
72.5 dB against the new 64.7 dB, so the two runs at reltol 1e-3 leave a floor of
a few microvolts, 65 to 70 dB below the ripple. That floor is far from the
40 dB limit (100 uV), where it moves the figure by under 0.5 dB. The nominal
differential figures are that floor of a symmetric circuit and carry no
meaning. Trapezoidal integration with 0.5 ns gave 56.0 and 66.1 dB for the two
samples, so it was dropped. A run took 648 s of CPU before at typical and 355 s
after at slow, for both of its transients.

With the faster OTA
-------------------

After the OTA's currents were raised by 1.29 and its boosters doubled, gear
stopped with "timestep too small" at clock edges: the response bench at ff,
1.32 V, 0 C (with KLU or SPARSE, and with 100 pF on each supply pin), two of
ten mismatch samples of the response bench at typical (one in the transient's
operating point), and the ripple bench at fast (commit 529b58f, schematic).
Trapezoidal integration ran every one of these, so the response and ripple
benches now use it, with KLU, reltol 1e-3 and a 0.5 ns step limit, and keep
their short records. On that circuit (``signoff sim ... --schematic``, commit
529b58f) gear with 0.2 ns against trapezoidal integration with 0.5 ns gave:

===============================  ===================  ================  ===================
Corner                           f0, MHz              Q                 gain, dB
===============================  ===================  ================  ===================
typ_1p20V_27C                    4.0294 / 4.0298      4.9956 / 5.0006   -0.0288 / -0.0206
slow_1p08V_0C                    3.9957 / 3.9929      5.1415 / 5.1608   0.1714 / 0.1995
fast_1p32V_70C                   4.0344 / 4.0343      4.9772 / 4.9761   -0.0525 / -0.0550
ff, 1.32 V, 0 C                  stopped / 4.0350     stopped / 4.9749  stopped / -0.0558
===============================  ===================  ================  ===================

The largest moves are at slow, -2.8 kHz against a margin of 76 kHz and +0.019
in Q against a margin of 0.36, both under a tenth. The ripple bench's
common-mode rejection read 47.71 and 50.14 dB with gear at typical and slow and
47.32 and 49.55 dB with trapezoidal integration, and 44.88 dB at fast, where
gear had stopped. On the first OTA, gear at reltol 1e-4 with 0.1 ns and at
1e-3 with 0.05 ns gave 3.9572 and 3.9551 MHz at slow, against 3.9562 MHz with
0.2 ns and 3.9508 MHz with trapezoidal integration, so the trapezoidal figure
sits about 5 kHz under the converged one there.

Response, 24 samples
--------------------

The response bench now fits 24 samples after the step in place of 40. The step
stays at cycle 24 with the 8 samples before it, so a run ends at cycle 49 in
place of 65. The table gives each figure with 40 and with 24 samples at the
three corners, each with two mismatch samples (``signoff sim
signoff/suitebiquad.toml response --corner CORNER --samples 2``, extracted
core, commit 398abc1 for 40 samples and 55840b0 for 24).

========================  ===================  ===================  ===================
Run                       f0, MHz              Q                    gain, dB
========================  ===================  ===================  ===================
typ_1p20V_27C             4.03041 / 4.03042    5.0069 / 5.0069      -0.0120 / -0.0120
typ_1p20V_27C, sample 1   4.03032 / 4.03015    5.0044 / 5.0062      -0.0078 / -0.0059
typ_1p20V_27C, sample 2   4.02889 / 4.02864    5.0227 / 5.0261      0.0017 / 0.0056
slow_1p08V_0C             3.99885 / 3.99891    5.1190 / 5.1190      0.1492 / 0.1494
slow_1p08V_0C, sample 1   3.99732 / 3.99721    5.1081 / 5.1064      0.1373 / 0.1359
slow_1p08V_0C, sample 2   3.99887 / 3.99891    5.1182 / 5.1179      0.1360 / 0.1357
fast_1p32V_70C            4.03437 / 4.03443    4.9667 / 4.9668      -0.0681 / -0.0680
fast_1p32V_70C, sample 1  4.03543 / 4.03534    4.9767 / 4.9769      -0.0509 / -0.0505
fast_1p32V_70C, sample 2  4.03460 / 4.03455    4.9632 / 4.9616      -0.0858 / -0.0879
========================  ===================  ===================  ===================

The largest move is 0.8 % of the margin to the nearest limit, on the gain of
sample 2 at typical (+0.0039 dB against 0.498 dB), and no f0 moved by more
than 0.25 kHz. A run took 92 to 109 s with 40 samples and 65 to 87 s with 24.
These times run from the deck's first echo to its data file, with two runs of
this kind at a time on the shared machine.

Shorter records were dropped. With 20 samples (the 40-sample runs cut in the
post-script) the gain of sample 1 at typical moved by +0.0048 dB, 1.0 % of its
margin. A step at cycle 22 with 24 samples moved f0 of sample 2 at typical by
+2.15 kHz, Q by -0.020 and the gain by -0.024 dB, 4 to 5 % of the margins,
because that sample still rings from reset release when the step comes and the
fit's state before the step does not take all of it. With a step at cycle 20
the alive window, which opens a clock period before the first sample, began
inside the internal reset that the synchroniser releases at about 354 ns, so
every run was refused as held in reset.

Ripple, one transient
---------------------

The ripple bench now runs each sample once, with ripple, over the same record
(32 samples from cycle 24, so a run ends at cycle 57). The post-script fits the
sampled output with the 1 MHz tone, an offset with a linear drift and a damped
sinusoid whose pole radius (0.5 to 0.995 a sample) and frequency (2 to 6 MHz)
are free, and reads the tone's amplitude from the fit. The damped sinusoid
takes the filter's ring from reset release, which the run without ripple used
to take away. A run took 159 to 187 s with two transients and 79 to 100 s with
one, timed as for the response bench. The record keeps its start at cycle 24,
because 32 samples from cycle 20 or 16 moved sample 1 at slow by +3.8 and
-3.9 dB even at reltol 1e-4 (the ring's sidebands, below).

The figures with two runs and with one, at the bench's reltol of 1e-3
(``signoff sim signoff/suitebiquad.toml ripple --corner CORNER --samples 2``,
extracted core, commit 398abc1 for two runs and 7ff55db for one):

========================  ====================  ====================
Run                       CM rejection, dB      differential, dB
========================  ====================  ====================
typ_1p20V_27C             33.92 / 33.64         79.19 / 86.71
typ_1p20V_27C, sample 1   33.83 / 33.62         53.94 / 54.58
typ_1p20V_27C, sample 2   34.05 / 33.79         54.60 / 54.50
slow_1p08V_0C             38.76 / 38.50         78.82 / 79.31
slow_1p08V_0C, sample 1   38.72 / 38.38         64.24 / 61.18
slow_1p08V_0C, sample 2   40.26 / 39.45         57.72 / 61.20
fast_1p32V_70C            30.83 / 30.67         81.62 / 78.86
fast_1p32V_70C, sample 1  30.91 / 30.82         60.52 / 62.19
fast_1p32V_70C, sample 2  31.07 / 30.82         55.70 / 59.23
========================  ====================  ====================

The common-mode figures read 0.09 to 0.82 dB lower with one run and never
higher, against a margin of more than 10 dB. The differential figures of the
mismatch samples moved by -3.1 to +3.5 dB, more than the 1 dB we aimed for, but
at this reltol neither method reads the circuit. On the mismatch samples the
ring fit leaves 7 to 14 uV rms on the rippled run's differential output and 4
to 21 uV on the quiet run's (0.03 uV on one of them), while their differential
ripple is only 3 to 6 uV. This is solver error, which the filter's band shapes
into bursts near 4 MHz. Both methods read it, each in its own way, and the
two-run figure of one and the same run moved by 2 to 4 dB when its 32 samples
started at cycle 16 or 20 in place of 24.

At reltol 1e-4 the fit leaves 0.03 to 0.4 uV, or up to 5 uV on the slow
samples, where the ring's sidebands described below are large. The table gives
the differential figures of copies of both benches that differ only in their
.option line (two runs from 398abc1, one run from 55840b0), next to the one-run
fit with those sidebands added:

========================  ===============  ===============  ======================
Run                       two runs, dB     one run, dB      one run, sidebands, dB
========================  ===============  ===============  ======================
typ_1p20V_27C             not run          81.52            81.09
typ_1p20V_27C, sample 1   not run          67.21            67.21
typ_1p20V_27C, sample 2   not run          70.54            70.55
slow_1p08V_0C             79.35            79.24            80.47
slow_1p08V_0C, sample 1   62.97            64.47            64.89
slow_1p08V_0C, sample 2   75.21            62.95            56.85
fast_1p32V_70C            79.83            79.97            79.79
fast_1p32V_70C, sample 1  stopped          67.34            67.38
fast_1p32V_70C, sample 2  67.89            67.72            67.43
========================  ===============  ===============  ======================

The quiet run of sample 1 at fast stopped at 1e-4 with "timestep too small" at
the reset edge (302.5 ns), so that sample has no two-run figure.

The ripple modulates the filter's ring by about 1 %, which puts sidebands at
3 and 5 MHz. The two-run DFT reads those sidebands and also a leftover of the
ring, because the ripple is already on during reset and the two runs leave
reset in slightly different states. For sample 2 at slow that leftover is
250 uV just after release and still 90 uV at cycle 26, and the two-run figure
falls from 75.2 to 57.0 dB when its 32 samples start at cycle 20. A fit of the
difference of the two runs with the quiet run's ring, its sidebands and the
tone gives 64.8 to 65.4 dB for that sample over records from cycle 16, 20 and
24, and 64.9 and 67.4 dB for sample 1 at slow and sample 2 at fast. The
one-run figures at 1e-4 lie within 0.5 dB of that fit, or below it (by 2.1 dB
for sample 2 at slow). The one-run fit with sidebands agrees with it to
0.05 dB on those two samples, but it is not settled over 32 samples of sample
2 at slow (56.9 dB from cycle 24, 64.7 dB from cycle 20). The bench's fit
leaves the sidebands out, because at reltol 1e-3 the four extra terms follow
the solver error (sample 2 at slow then read 43.5 dB).

At the bench's reltol both methods read the mismatch samples' differential
rejection up to 16 dB below the figures at 1e-4, so the lowest figure (about
54.5 dB at typical) is a floor set by the solver. The one-run figures at 1e-3
never read more than 0.1 dB above the one-run figures at 1e-4, except on the
typical run without mismatch (86.7 against 81.5 dB). At the 40 dB limit the
differential ripple is 100 uV, where an error of 10 to 20 uV in the tone moves
the figure by 1 to 2 dB either way, with one run as with two. One run at reltol
1e-4 took 174 to 197 s at typical, about as long as two runs at 1e-3.

The one-run bench at four reltols on the typical runs (copies of 55840b0 that
differ only in the .option line) shows where the figure settles:

========================  ============  ============  ============  ============
Run                       1e-3, dB      3e-4, dB      1e-4, dB      3e-5, dB
========================  ============  ============  ============  ============
typ_1p20V_27C             86.71         80.35         81.52         81.91
typ_1p20V_27C, sample 1   54.58         65.10         67.21         67.72
typ_1p20V_27C, sample 2   54.50         75.09         70.54         70.65
========================  ============  ============  ============  ============

A run took 79 to 94 s, 128 to 141 s, 174 to 197 s and 257 to 287 s. The
common-mode figures stayed within 0.1 dB. At 3e-4 the figures are not settled
and can read high (sample 2 at typical by 4.5 dB, sample 1 at fast 70.9 against
67.3 dB), and sample 2 at slow stopped with "timestep too small" at the reset
edge (302.6 ns), as the quiet run of sample 1 at fast did at 1e-4. The bench
keeps reltol 1e-3 for its time.

Records of the single-run benches
---------------------------------

The tone, start-up, settle and common-mode step benches and the clock
generator's gaps bench were cut again after the CI run of commit 337015f, whose
figures and run times (doc/runtime.rst) are the "before" columns below. That
run used the extracted core, as do the "after" runs, which are ``signoff sim
signoff/suitebiquad.toml BENCH --corner CORNER --samples 0 -j 1`` from a
worktree at the commit named in each section. Their CPU time is the user time
of the run, taken while two to six other simulations shared the machine, and
the accepted time points of ngspice's record are given as a second measure
that does not depend on the load.

Together the five benches took 130 CPU-minutes over the three corners in the
CI run and 88 in these runs: start-up 50 and 39, tone 43 and 34, settle 16 and
8, gaps 11 and 2 and the common-mode step 9 and 4. The start-up bench's first
record, about 13 minutes at every corner, is still the longest single run.

Clock generator gaps
~~~~~~~~~~~~~~~~~~~~

Before: gear, reltol 1e-4, ``tran 5p 600n`` (so a 5 ps step limit), the running
figures read from 420 ns. After: the same solver with a 20 ps step limit and a
412.5 ns record, the running figures read from 232.5 ns, four cycles after RST
falls, and the supply current over the six cycles before 411.25 ns (commit
71a6663, schematic of clkgen and swcap_bootsw).

================  ===================  ===================  ===================  ===================
Corner            gap12, ns            skew, ns             settle1, ns          settle2, ns
================  ===================  ===================  ===================  ===================
typ_1p20V_27C     0.9426 / 0.9485      0.5916 / 0.5968      13.809 / 13.802      13.698 / 13.694
slow_1p08V_0C     1.5254 / 1.5339      0.9540 / 0.9628      12.289 / 12.278      12.090 / 12.083
fast_1p32V_70C    0.6470 / 0.6507      0.4079 / 0.4111      14.445 / 14.441      14.392 / 14.389
================  ===================  ===================  ===================  ===================

The largest moves are 8.5 ps in a gap against a tenth of the 0.35 ns margin at
fast (35 ps) and 11 ps in a settling window against a tenth of 1.09 ns at slow.
A corner took 3.7 to 3.9 minutes before and about 47 s after (140 s of CPU for
the three).

Tone
~~~~

With 15 tone cycles in 119 samples the seventh and ninth harmonics fold into
bins 14 and 16, right beside the tone in bin 15. The filter leaves reset with a
ring at its own resonance, which decays with a time constant of about 12.4
clocks and leaks from bin 15 into its neighbours, so the THD read from cycle
110 still held some of it. A least-squares fit of the tone and its harmonics
over cycles 160 to 229 of the runs of 337015f gives -90.9, -76.1 and -86.7 dBc
at typ, slow and fast, against the -84.04, -74.82 and -82.65 dBc that the bench
printed, and a record that starts earlier reads the ring and not the filter
(-64 dBc from cycle 80 at typical).

The bench now takes 118 samples (4.068 MHz), where the harmonics fold at least
two bins from one another, from the tone and from DC. The record is read
through a Hann window, which spreads a coherent line over only its own bin and
the two beside it and gives less weight to the start of the record, where the
ring is largest. The tone also starts with a kick, a second copy of 0.892 times
its amplitude, shifted by -0.2635 rad, over its first three half periods. Its
size and phase come from the ring of a run with a plain start and one whose
tone started at 1.65 times its amplitude over the same span, both at typical
on 119 samples. It leaves about a sixth of the ring's amplitude (the ring is
28 dB under the tone at cycle 26, against 12 dB with a plain start). The solver
is unchanged, and the record starts at cycle 70, so a run covers 189 clocks in
place of 230.

The deck of commit 584cd23 with the record at cycle 110 gave these THD figures
at typical for records that start at each cycle:

==============  =======  =======  =======  =======  =======  =======
First cycle     50       60       70       80       90       110
==============  =======  =======  =======  =======  =======  =======
THD, dBc        -78.80   -85.20   -89.81   -91.21   -91.39   -91.61
==============  =======  =======  =======  =======  =======  =======

The record from cycle 70 reads the THD about 1.8 dB worse than the converged
figure at typical, and never better. In that deck the kick started with a step
of a quarter of the tone's amplitude at the reset release, and ngspice stopped
with "timestep too small" at 302 ns at fast. The kick now starts 10.3 ns later
and ends 10.3 ns later, on its own zero crossings, and runs at every corner.
Before: 15 cycles in 119 samples from cycle 110, no window, a plain start.
After: the deck and post-script of commit 92824bf.

================  ===================  ===================  ===================
Corner            THD, dBc             output, Vppd         current, mA
================  ===================  ===================  ===================
typ_1p20V_27C     -84.04 / -89.93      0.58314 / 0.58063    2.3152 / 2.3153
slow_1p08V_0C     -74.82 / -75.99      0.58867 / 0.58205    1.8184 / 1.8184
fast_1p32V_70C    -82.65 / -85.62      0.58284 / 0.58089    2.9972 / 2.9972
================  ===================  ===================  ===================

Every new figure lies between the old one and the fitted one above, within
1.1 dB of the fit. At the new tone frequency the same fit to the full-length
kicked run at typical gives -91.9 dBc. At slow the third harmonic (-76 dBc)
sets the figure in both. The output falls by about 1 % at slow because the
tone moved 34 kHz further above the centre frequency, and stays inside the
bench's 0.57 to 0.63 Vppd. A run took 14.5, 14.8 and 13.6 minutes of CPU at
typ, slow and fast before, and 10.9, 11.7 and 11.2 after, and its record holds
71167, 72387 and 68803 time points before and 58082, 59095 and 56233 after. The
full-length run with the kick took 12.9 minutes at typical under a similar
load.

The kicked bench was also run at reltol 1e-3 (``signoff sim ... tone``, commit
0a8fb5a with the tolerance changed, both cores extracted). It read -80.04,
-70.30 and -76.79 dBc at typ, slow and fast, against -89.75, -75.90 and
-85.74 dBc at 1e-4 in the CI run of 9503e2d. Those moves of 5.6 to 9.7 dB are
more than a tenth of the margin, so the bench keeps 1e-4.

Start-up
~~~~~~~~

Nearly all of the start-up bench's time goes into its first transient, the
10 ns ramp with the clock running (16 of the 17 minutes at slow in the run of
337015f). Its figure is set by the cores' output common mode coming within
the 50 mV alive window of VCMO, at 5.99, 8.50 and 3.90 us at typ, slow and
fast. The supply current and the references are inside their bands
before that, so the figure does not hang on how long the record runs after the
start. The post-script, run on that run's records cut short at 11.25, 12.25
and 13.25 us, gave the same figures at every corner, to the nanosecond, with a
live span of 1, 2 or 5 us.

A live span of 2 us, 64 clocks of a started filter that must also hold the
final values of the last 1 us, with records of 12.25 us (0.5 ns) and 21.75 us
(5 ns, with the clock held), was run at commit 660b6f7 against the 5 us and
records of 15.25 us (0.5 ns step limit) and 24.75 us (2 ns) before it. The
start-up row asks for 5 us of live record after the start, so the bench keeps
the 5 us live span and its two record lengths, and takes only the 5 ns step
of the slow ramp, with which the clock is held.

================  ===================  ===================
Corner            10 ns ramp, us       10 us ramp, us
================  ===================  ===================
typ_1p20V_27C     5.9994 / 5.9994      1.7585 / 1.7559
slow_1p08V_0C     8.4994 / 8.4994      4.2895 / 4.2868
fast_1p32V_70C    3.9053 / 3.9053      1.3504 / 1.3501
================  ===================  ===================

A run took 16.3, 17.1 and 17.0 minutes of CPU at typ, slow and fast before,
and 12.9, 13.1 and 13.4 with the 2 us live span. The first record holds 64099, 61126 and 66563
time points before and 51380, 49105 and 53402 after, and the second 12401
before and about 4380 after. A 1 ns step limit on the first record (commit
4c0b4ec) moved the figure by one clock at typ and slow (6.0302 and 8.4678 us)
and stopped with "timestep too small" at 5.26 us at fast, so it keeps 0.5 ns.

Settle
~~~~~~

Two thirds of the settle bench's time points went into the 48 running clocks
before its first hold. The bench now starts its tone with the tone bench's kick
and holds from cycle 24, where the start-up ring is about as small as it was
at cycle 48 with a plain start, and uses KLU. Before: gear, SPARSE, reltol
1e-4, 0.2 ns, holds from cycle 48. After: gear, KLU, reltol 1e-4, 0.2 ns, holds
from cycle 24, the tone still 15 cycles in 119 clocks (commit f5bcfeb).

================  ==================  ==================  ==================  ==================
Corner            summing1_hold, mV   core 1 error, mV    core 1 error, %     core 1 step, mV
================  ==================  ==================  ==================  ==================
typ_1p20V_27C     -8.825 / -8.976     0.703 / 0.758       0.572 / 0.492       186.4 / 211.4
slow_1p08V_0C     -7.846 / -7.940     4.071 / 4.272       3.155 / 2.804       192.9 / 214.3
fast_1p32V_70C    -8.040 / -9.041     0.113 / 0.120       0.117 / 0.094       186.7 / 211.2
================  ==================  ==================  ==================  ==================

================  ==================  ==================  ==================  ==================
Corner            core 2 error, mV    core 2 error, %     output error, mV    core 1 tail, ns
================  ==================  ==================  ==================  ==================
typ_1p20V_27C     0.0220 / 0.0212     0.0135 / 0.0153     0.0684 / 0.0796     2.354 / 2.363
slow_1p08V_0C     0.2024 / 0.2131     0.0961 / 0.0959     0.606 / 0.650       3.001 / 3.003
fast_1p32V_70C    0.0077 / 0.0091     0.0050 / 0.0084     0.0416 / 0.0435     2.321 / 1.741
================  ==================  ==================  ==================  ==================

The held phases now fall on other points of the tone, where the largest steps
are 211 to 214 mV for core 1 and 229 mV for core 2, against 186 to 193 and 214
to 218 mV before. Core 1's error at the sampling edge is mostly its slow tail,
which does not grow with the step, so its error in millivolts rose by 5 to
8 % and its error over the step fell by 11 to 20 %. The tail's time constant
and the phase delays (within 1 ps) are unchanged, except at fast, where the
tail fit reads a residue of only 0.15 mV. The judged figure, the summing-node
offset at the end of a hold, moved by at most 1.0 mV at fast against a tenth
of its 21 mV margin. A run took 5.6, 5.5 and 5.0 minutes of CPU at typ, slow
and fast before and 2.7, 2.7 and 2.5 after, and its record holds 31833, 31968
and 31078 time points before and 19954, 19981 and 19630 after.

Common-mode step
~~~~~~~~~~~~~~~~

The common-mode step bench ran at its 0.1 ns step limit for four fifths of its
time points, and its holds came later than they need to. Before: gear, SPARSE, reltol 1e-3,
0.1 ns, phase 1 held from cycle 30 to 40 and phase 2 from cycle 50. After:
gear, KLU, reltol 1e-3, 0.2 ns, phase 1 held from cycle 24 to 32 and phase 2
from cycle 40 (commit 2b8ac39). The alive check still reads cycles 16 to 23,
and each 200 ns step record ends inside its hold. After the resume the output
common mode comes within 0.1 mV of its running value in two clocks, so eight
clocks of running filter before the second hold are enough.

================  ===================  ===================  ===================
Corner            settle_ns            phase 1, core 2, ns  phase 2, core 1, ns
================  ===================  ===================  ===================
typ_1p20V_27C     5.290 / 5.315        5.290 / 5.315        5.162 / 5.158
slow_1p08V_0C     6.133 / 6.157        6.133 / 6.157        6.123 / 6.126
fast_1p32V_70C    4.570 / 4.567        4.498 / 4.520        4.570 / 4.567
================  ===================  ===================  ===================

The largest move is 25 ps, against a tenth of the 8.8 ns margin at slow. A run
took 3.2, 2.7 and 3.1 minutes of CPU at typ, slow and fast before and 1.4, 1.4
and 1.3 after, and its record holds 21462, 21026 and 21788 time points before
and 10452, 10282 and 10692 after.

Noise
-----

With both cores extracted the noise bench found no operating point at slow
("timestep too small" in the transient operating point) with a 1 Tohm shunt
on every node. With 10 Gohm, as the clocked benches have, it runs at every
corner (``signoff sim ... noise``, commit 0a8fb5a with the shunt changed, both
cores extracted):

================  ==================  ==================
Corner            vn_uvrms, 1 Tohm    vn_uvrms, 10 Gohm
================  ==================  ==================
typ_1p20V_27C     220.45              220.46
slow_1p08V_0C     no figure           210.06
fast_1p32V_70C    235.78              235.79
================  ==================  ==================

The 1 Tohm figures are from the CI run of 9503e2d. The sampled kT/C sets
almost all of each figure (219.0 uV of 220.5 at typ).

KLU on the loop and start-up benches
------------------------------------

Two benches still use ngspice's default sparse solver. With KLU the loop bench
stopped at typ on a numerical overflow ("out of range for \*") and gave the same
margins as before at slow and fast. With KLU the start-up bench read 5.937 and
3.843 us at typ and fast, one clock earlier than the 5.968 and 3.874 us of the
CI run of 9503e2d, in 13.9 and 14.7 minutes of CPU against 15.2 and 16.6 in
that run, which had a heavier load on the machine. The two time figures cannot
be compared, so neither bench was changed (``signoff sim``, commit 61b4adb with
the option added, both cores extracted).

Start-up record that ends at the start plus 5 us
------------------------------------------------

The 10 ns ramp used to run for 15.25 us at every corner, so that a start as
late as 10.2 us past the 95 % point would still leave 5 us of live record. It
now stops at the first check point (8.5 us, then every 0.5 us) at which the
post-script would already find the start with 5 us of started record after it.
At each check point the deck writes the record so far and runs
``measure.startup --check``, which rewrites ``decide.cir`` to stop the run only
when its own measurement of that record finds a live start. Otherwise the run
goes on to the full 15.25 us, so a late or missing start is judged exactly as
before. The figures are the same at every corner (before: CI run of 29cf0ad;
after: ``signoff sim ... startup``, commit e490b13 with the check, both cores
extracted):

================  ===================  ===================  ===============  =================
Corner            start_us, before     start_us, after      record, after    CPU min, after
================  ===================  ===================  ===============  =================
typ_1p20V_27C     5.968                5.9682               11.5 us          12.2
slow_1p08V_0C     8.406                8.4057               13.5 us          15.1
fast_1p32V_70C    3.874                3.874                9.0 us           10.0
================  ===================  ===================  ===============  =================

The three runs shared the machine with eight other simulations, so their CPU
minutes are high against the 15.2, 15.9 and 15.7 of the CI run; the CI run's
own table in doc/runtime.rst gives the comparable figures.

Tone record fitted beside the ring
----------------------------------

The tone bench no longer waits for the start-up ring to decay. Its
post-script fits the sampled differential output with an offset and a linear
drift, the tone and its harmonics 2 to 9 (a cosine and a sine each) and a
damped sinusoid whose pole radius (0.5 to 0.97 a sample) and frequency (2 to
6 MHz) are free, as the ripple bench does, and takes the THD and the output
amplitude from the fitted lines. The fit needs no window, so the record may
start soon after the kick ends at cycle 21. The tone stays at 15 cycles in 118
clocks (4.068 MHz), and the record is now 80 samples from cycle 44, so a run
covers 125 clocks in place of 189.

The candidates were read from the records of one run of the former bench at
each corner (118 samples from cycle 70, ``signoff sim
signoff/suitebiquad.toml tone --corner CORNER --samples 0 -j 1`` at commit
78ac0bd, extracted core), cut at their start and end, which is what a shorter
run gives. The table gives the fitted THD of 80 samples from each first cycle
and how much lower the least output read than in the former record:

================  =================  =================  =================
First cycle       typ_1p20V_27C      slow_1p08V_0C      fast_1p32V_70C
================  =================  =================  =================
24                -91.71, 4.2 mV     -75.96, 3.1 mV     -86.71, 5.0 mV
30                -91.85, 3.1 mV     -76.03, 2.0 mV     -86.77, 3.4 mV
36                -91.90, 1.8 mV     -75.98, 2.0 mV     -86.77, 2.4 mV
44                -91.69, 0 mV       -76.06, 1.0 mV     -86.86, 0 mV
70, 118 samples   -91.86, 0 mV       -76.13, 0 mV       -86.83, 0 mV
================  =================  =================  =================

The fitted THD is settled from cycle 22 on, but before cycle 44 the ring
still adds a few millivolts to the output's swing, which lowers the least
output. With 80 samples the THD stays within 0.3 dB at every corner for
records that start anywhere from cycle 36 to 52. Shorter records are not
settled. The seventh and ninth harmonics fold to 13 and 17 cycles in 118,
two from the tone, and the fit parts them from the tone only over a record
that holds a cycle or more of that difference (59 samples). At typical, 60
samples from cycle 48 read -85.53 dBc, with the seventh and ninth taking up
the solver's residue of about 1 uV rms near the tone. The post-script refuses
a record too short to part two of its folded lines.

The changed bench was run once at each corner (commit 6ae8b03, otherwise as
above). Before is the former bench, after the new one:

================  ===================  ===================  ===================
Corner            THD, dBc             output, Vppd         current, mA
================  ===================  ===================  ===================
typ_1p20V_27C     -89.75 / -91.69      0.58061 / 0.58059    2.3155 / 2.3156
slow_1p08V_0C     -75.90 / -76.06      0.58205 / 0.58201    1.8186 / 1.8187
fast_1p32V_70C    -85.74 / -86.86      0.58090 / 0.58088    2.9975 / 2.9975
================  ===================  ===================  ===================

================  ===================  ===================
Corner            least output, V      CM shift, mV
================  ===================  ===================
typ_1p20V_27C     0.39209 / 0.39209    22.46 / 22.39
slow_1p08V_0C     0.40088 / 0.39990    18.20 / 18.15
fast_1p32V_70C    0.37841 / 0.37841    26.33 / 26.33
================  ===================  ===================

The THD moved by -1.94, -0.16 and -1.13 dB at typ, slow and fast, against
tenths of the margins of 3.98, 2.59 and 3.57 dB. The move is the ring that the
Hann window still read from cycle 70, because the same fit of the former
record gives -91.86, -76.13 and -86.83 dBc, within 0.17 dB of the new
figures. The output moved by at most 0.04 mVppd, against a tenth of its 10.6 mV
distance to the 0.57 Vppd edge of the window, and the current and the
common-mode shift by no more than 0.1 uA and 0.07 mV. The least output fell
by 1.0 mV at slow and not at all at typ and fast.

A run took 11.3, 12.6 and 10.7 minutes before and 8.3, 8.7 and 7.7 after at
typ, slow and fast, each with the three corners running together, and its
record holds 58119, 59087 and 56225 time points before and 37687, 38311 and
36491 after. The runs before are timed from the deck's start to its data file
and those after by the CPU time of ngspice. No mismatch sample was run, and
the settle bench, which shares the kick, is unchanged.

Supply decoupling in the start-up bench
---------------------------------------

With the wider VCMR filter of the supply-rejection work the start-up bench
stopped at fast with "timestep too small" on vdda at a clock edge
(doc/failures.rst). Each supply now has 100 pF at the filter's pins, after its
0.5 ohm source. The figures at typ and slow are unchanged to the tenth of a
nanosecond (``signoff sim ... startup``, circuit of commit 96d60f1 on main
without and with the capacitors, both cores extracted):

================  ===================  ===================
Corner            start_us, before     start_us, after
================  ===================  ===================
typ_1p20V_27C     7.4369               7.4368
slow_1p08V_0C     9.0619               9.0619
fast_1p32V_70C    no figure            5.9682
================  ===================  ===================

Tone, settle, common-mode step, loop and gap runs at a78dc36
------------------------------------------------------------

These changes start from the CI run of a78dc36, whose records we first read
again offline with the benches' post-scripts. A direct run below is a copy of
that run's ``run.sp`` and ``cells.spice`` with only the named lines changed,
run with ``ngspice -b`` in a folder of its own. The runs shared the machine
with the other workers' simulations, so a direct run of an unchanged deck took
about a sixth longer than the CI run's table gives (546.6 s against 7.8 minutes
for the tone bench at typ). Times are compared within this section only.

Tone record
~~~~~~~~~~~

The tone bench now fits 62 samples from cycle 26, so a run ends at cycle 89 in
place of 125. The kick ends in cycle 21, and from cycle 22 on the fit of the
ring, the tone and its harmonics reads the THD of the full record to within
half a decibel. The table gives the THD from the CI records of a78dc36, cut in
the post-script at each first cycle and sample count:

====================  ================  ================  ================
Record                typ_1p20V_27C     slow_1p08V_0C     fast_1p32V_70C
====================  ================  ================  ================
80 from cycle 44      -91.55            -76.06            -85.13
64 from cycle 20      -40.36            -38.31            -40.52
64 from cycle 22      -91.34            -75.65            -85.07
64 from cycle 24      -91.42            -75.74            -85.07
62 from cycle 26      -91.40            -75.80            -85.10
64 from cycle 30      -91.45            -75.93            -85.15
====================  ================  ================  ================

A record from cycle 20 still holds the end of the kick, which the fit takes
for harmonics. We start at cycle 26 because a start at cycle 24 still raised
the common-mode shift by 0.42, 0.73 and 0.44 mV at typ, slow and fast, and one
at cycle 26 by 0.09, 0.42 and 0 mV. The fit parts the tone from its seventh
and ninth harmonics only over 59 samples or more, so 62 leaves a few over.

The new bench was run once at each corner (``signoff sim
signoff/suitebiquad.toml tone --corner CORNER --samples 0 -j 1``, commit
dea0398, extracted core). Before is the CI run of a78dc36:

================  ===================  ===================  ===================
Corner            THD, dBc             output, Vppd         current, mA
================  ===================  ===================  ===================
typ_1p20V_27C     -91.55 / -91.40      0.58064 / 0.58063    2.3156 / 2.3156
slow_1p08V_0C     -76.06 / -75.80      0.58205 / 0.58205    1.8186 / 1.8187
fast_1p32V_70C    -85.13 / -85.10      0.58085 / 0.58084    2.9975 / 2.9975
================  ===================  ===================  ===================

================  ===================  ===================
Corner            least output, V      CM shift, mV
================  ===================  ===================
typ_1p20V_27C     0.39208 / 0.38898    22.38 / 22.47
slow_1p08V_0C     0.39991 / 0.39892    18.26 / 18.69
fast_1p32V_70C    0.37843 / 0.37437    26.29 / 26.29
================  ===================  ===================

The THD moved by +0.15, +0.27 and +0.03 dB, against tenths of the margins of
4.15, 2.61 and 3.51 dB. Every figure is the one the cut records gave. The
least output fell by 3.1, 1.0 and 4.1 mV, because the ring still adds a little
to the swing at cycle 26. Neither it nor the common-mode shift has a limit.

The record holds 26148, 26606 and 25379 time points in place of 37654, 38305
and 36485. The new runs took 5.8, 6.4 and 5.3 minutes at typ, slow and fast,
with another of our runs beside them, against 9.1 minutes for a direct run of
the former deck at typ.

Tone tolerance and reset release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tone bench keeps reltol 1e-4. Direct runs of the former record with
trapezoidal integration at a looser tolerance gave:

================  =====================  =====================
Corner            reltol 1e-3            reltol 3e-4
================  =====================  =====================
typ_1p20V_27C     -76.18 dBc, 3.8 min    -92.93 dBc, 6.1 min
slow_1p08V_0C     -69.01 dBc, 4.8 min    stopped at 303 ns
fast_1p32V_70C    stopped at 1.79 us     not run
================  =====================  =====================

At 1e-3 the THD read 15.4 and 7.1 dB worse at typ and slow. Both stops were
"timestep too small" on node vdda, the one at 3e-4 on the reset edge. At 3e-4
the figure at typ also hung on the record. Cuts of 60 to 80 samples from cycles
24 to 44 read -86.2 to -93.8 dBc, where the same cuts at 1e-4 stay within
0.7 dB of one another, so that run read the solver and not the filter.

The reset release stays at 300 ns. A clock period in reset takes about 120
time points against 320 for a running one, so a release at 100 ns would save
about 800 of the 26000 points, and an earlier release already stopped the
ripple bench on the reset edge (doc/failures.rst).

Settle
~~~~~~

The settle bench now uses trapezoidal integration with a 0.5 ns step limit, as
the tone bench does, and keeps reltol 1e-4. Its 0.2 ns step limit set the step
through the eight held phases, which after their first 5 ns held 7864 of the
19941 time points at typ. Before is the CI run of a78dc36 (gear, 0.2 ns), after the bench
of commit 45bf7f0, and the third figure is a direct run with trapezoidal
integration, reltol 1e-3 and 0.5 ns:

================  ==========================  ==========================  ==========================
Corner            summing1_hold, mV           core 1 error, mV            core 1 error, %
================  ==========================  ==========================  ==========================
typ_1p20V_27C     -8.713 / -8.739 / -8.902    0.762 / 0.774 / 0.792       0.493 / 0.490 / 0.496
slow_1p08V_0C     -7.931 / -7.939 / -7.926    4.265 / 4.225 / 4.468       2.802 / 2.839 / 3.062
fast_1p32V_70C    -8.851 / -8.900 / -8.961    0.118 / 0.110 / 0.110       0.094 / 0.132 / 0.154
================  ==========================  ==========================  ==========================

================  ==========================  ==========================  ==========================
Corner            core 1 tail, ns             core 2 error, mV            output error, mV
================  ==========================  ==========================  ==========================
typ_1p20V_27C     2.354 / 2.381 / 2.383       0.019 / 0.028 / 0.024       0.079 / 0.076 / 0.076
slow_1p08V_0C     3.003 / 2.999 / 3.005       0.209 / 0.206 / 0.203       0.651 / 0.673 / 0.703
fast_1p32V_70C    1.782 / 2.527 / 2.888       0.007 / 0.009 / 0.012       0.045 / 0.069 / 0.078
================  ==========================  ==========================  ==========================

The judged figure, the summing-node offset at the end of a hold, moved by at
most 0.05 mV against a tenth of its 21 mV margin. The settling errors have no
limit, but they are what the bench is for. At reltol 1e-3 core 1's error at
slow rose by 0.20 mV, from 2.80 to 3.06 % of its step, while at 1e-4 it moved
by 0.04 mV, to 2.84 %. At fast core 1 leaves only 0.11 mV at the sampling
edge, so its error over the step and its tail read the solver with either
tolerance. A direct run took 3.4 minutes with gear and 0.2 ns at typ, 2.3 with
trapezoidal integration at 1e-4 and 1.3 at 1e-3, and its record holds 19941,
10970 and 7118 time points. The runs of 45bf7f0 took 2.2, 2.3 and 2.0 minutes
at typ, slow and fast.

Common-mode step
~~~~~~~~~~~~~~~~

The common-mode step bench now uses trapezoidal integration with a 0.5 ns step
limit and keeps reltol 1e-3. Before is the CI run of a78dc36 (gear, 0.2 ns),
after the bench of commit 45bf7f0. The first column is the bench's figure, the
worst of the other four:

================  ===============  ===============  ===============  ===============  ===============
Corner            settle_ns        phase 1, core 1  phase 1, core 2  phase 2, core 1  phase 2, core 2
================  ===============  ===============  ===============  ===============  ===============
typ_1p20V_27C     5.200 / 5.215    4.511 / 4.521    5.200 / 5.215    5.115 / 5.113    5.016 / 5.020
slow_1p08V_0C     6.199 / 6.208    5.540 / 5.573    6.055 / 6.070    6.199 / 6.208    6.041 / 6.056
fast_1p32V_70C    4.434 / 4.442    3.860 / 3.843    4.434 / 4.442    4.428 / 4.436    4.379 / 4.385
================  ===============  ===============  ===============  ===============  ===============

The figure moved by at most 15 ps and a single phase by 33 ps, against a tenth
of the 8.8 ns margin at slow. Each time is the last crossing into the 1 mV
band, interpolated linearly between two time points, so a coarser step could
bias it. To see how much, we thinned the CI records to points at least 0.5 ns
apart and read them with the post-script. That moved settle_ns by -0.9, +4.6
and -3.7 ps and no single phase by more than 12 ps, and points 1 ns apart by
up to 29 ps. The crossing's bias is therefore under the solver's own moves in
the table, which mostly go the other way. A direct run took 1.4 minutes at typ
with gear and 0.2 ns and 1.1 with trapezoidal integration and 0.5 ns, for
37627 and 23040 Newton iterations and 10451 and 5134 time points. The runs of
45bf7f0 took 66, 67 and 71 s at typ, slow and fast.

Loop
~~~~

Each of the loop bench's ten ac analyses starts from reset and solves its
operating point again, as does the first ``op``. At typ every one of these
eleven solves tried dynamic and then true gmin stepping, which both failed,
before source stepping converged. At slow and fast that happened in five of the
eleven. The analyses themselves take 0.2 s each. The bench now sets
``gminsteps=0``, which goes to source stepping at once, and every margin,
unity-gain frequency and summing-node offset it prints is the same to five
digits at the three corners. Before is the CI run of a78dc36, after the bench
of commit 45bf7f0:

================  ===================  ===================  =================
Corner            pm_diff_deg          pm_cm_deg            run, minutes
================  ===================  ===================  =================
typ_1p20V_27C     96.859 / 96.859      68.909 / 68.909      2.3 / 0.5
slow_1p08V_0C     111.87 / 111.87      69.514 / 69.514      1.5 / 0.9
fast_1p32V_70C    92.326 / 92.326      68.923 / 68.923      1.0 / 0.4
================  ===================  ===================  =================

The time before is a direct run of the CI deck at typ and the CI run's table
at slow and fast, and after it is the run of 45bf7f0.

Gaps
~~~~

The clock generator's gap bench gave no step limit, so ngspice took its 20 ps
print step as the largest step, which alone asks for 20625 of the run's 22074
time points at typ. It now has a 100 ps limit, and the truncation error sets
the steps at the edges. Before is a direct run of the CI deck of a78dc36, which
repeated the CI figures to the last digit, and after the bench of commit
45bf7f0:

================  ===================  ===================  ===================
Corner            gap12_ns             settle1_ns           settle2_ns
================  ===================  ===================  ===================
typ_1p20V_27C     0.9485 / 0.9486      13.8016 / 13.8009    13.6939 / 13.6914
slow_1p08V_0C     1.5339 / 1.5334      12.2784 / 12.2829    12.0829 / 12.0847
fast_1p32V_70C    0.6507 / 0.6510      14.4406 / 14.4388    14.3885 / 14.3864
================  ===================  ===================  ===================

No figure moved by more than 5 ps, against tenths of the margins of 35 ps on
gap12_ns at fast and 108 ps on settle2_ns at slow. A direct run took 64, 55 and
49 s before and 28, 25 and 24 s after at typ, slow and fast, for 22074 and
7052 time points at typ.

Not run
~~~~~~~

No mismatch sample was run, because none of these five benches has a mismatch
row. Trapezoidal integration at reltol 1e-3 was not tried on the loop and gap
benches, and a looser tolerance not on the common-mode step bench.

Response and ripple records after the CI run of 7e554f3
--------------------------------------------------------

In the CI run of 7e554f3 the response and ripple benches took 110 of the 215
CPU minutes, and at slow and fast about a fifth more than in the CI run of
29cf0ad, while typical barely moved. Between those commits the circuit
changed only in ip/bias.sp (xcfp, xms5, xrvf and xcvf) and in the stack top of
the layout. The runs below are copies of the CI run's decks of a78dc36 (same
circuit as 7e554f3) with ``rusage all`` added to their control block, run with
``ngspice -b`` and one thread, unless a row names a ``signoff sim`` run. For
29cf0ad the decks were run in a worktree of that commit with its own
``make extracted``. Iterations include the operating point. CPU seconds are
the analysis time that ngspice reports.

Run time at 29cf0ad and a78dc36
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The response bench at each corner, 29cf0ad / a78dc36:

================  =================  =================  =================  =================
Corner            accepted points    rejected points    iterations         CPU, s
================  =================  =================  =================  =================
typ_1p20V_27C     5984 / 5980        1148 / 1160        32329 / 32411      90.6 / 102.3
slow_1p08V_0C     5710 / 5724        1188 / 1214        34631 / 34711      78.7 / 79.2
fast_1p32V_70C    6133 / 6141        1169 / 1183        33487 / 33398      96.3 / 92.1
================  =================  =================  =================  =================

The solver did the same work on both commits, within 0.5 %, so the bias
changes did not slow the benches. The CPU time of one iteration ranged from
2.0 to 2.8 ms over all our runs on the shared machine, and the two typical
runs above differ by 13 % for equal work. The fifth that slow and fast gained
in the CI run of 7e554f3 came from the load of the machine during that run,
and we compare the settings below by their iterations.

The time points cluster at the clock edges in the same way at every corner
and on both commits. A running clock cycle takes about 130 points, about 40 in
the 3 ns after each of its two edges and two a nanosecond elsewhere, where
the 0.5 ns step limit holds (about 40 % of all steps). A cycle in reset takes
about 82. About 17 % of the points are rejected. With ``itl4=20`` in place of 10
every count stayed the same, so these are all rejections by the truncation
error test and none by a Newton loop that ran out of iterations.

Response record
~~~~~~~~~~~~~~~

The response bench now fits 12 samples after the step in place of 24, and
both benches stop at the end of the last sampled phase 2, two cycles earlier
than before. The reset is still released at 300 ns and the step still comes
at cycle 24, so a run ends at cycle 35 in place of 49. A shorter run leaves
the waveform up to its last sample as it was, so the figures of the new bench
are those of the CI run's records cut after 12 samples, to the last digit
(``signoff sim signoff/suitebiquad.toml response ripple --samples 0`` at
f3380b4, checked against the cut records at the three corners and the two
temperature points).

================================  ===================  ===================  ===================
Run                               f0, MHz              Q                    gain, dB
================================  ===================  ===================  ===================
typ_1p20V_27C                     4.03048 / 4.03035    5.0081 / 5.0081      -0.0108 / -0.0110
slow_1p08V_0C                     3.99919 / 3.99946    5.1198 / 5.1198      0.1515 / 0.1515
fast_1p32V_70C                    4.03449 / 4.03472    4.9667 / 4.9667      -0.0674 / -0.0672
slow_1p08V_0C, 70 C               3.99402 / 3.99429    5.1607 / 5.1609      0.2092 / 0.2096
fast_1p32V_70C, 0 C               4.03534 / 4.03545    4.9780 / 4.9776      -0.0534 / -0.0537
================================  ===================  ===================  ===================

The same cut of the CI run's 30 mismatch samples moves no f0 by more than a
third of a tenth of its margin (typ, sample 2, 4.02982 to 4.02824 MHz) and
no Q by more than 0.37 of a tenth (slow, sample 2, 5.1255 to 5.1117). With 16
samples those two moves are 0.15 and 0.21 of a tenth. The post-script now
accepts 12 samples from the step on and refuses fewer. Over the ten samples
of each corner the figures span, before / after:

================  =====================================  =====================================
Corner            f0, MHz                                Q
================  =====================================  =====================================
typ_1p20V_27C     4.0285 .. 4.0338 / 4.0281 .. 4.0335    4.9885 .. 5.0229 / 5.0000 .. 5.0310
slow_1p08V_0C     3.9914 .. 4.0054 / 3.9916 .. 4.0057    5.1042 .. 5.1617 / 5.1023 .. 5.1634
fast_1p32V_70C    4.0327 .. 4.0372 / 4.0325 .. 4.0369    4.9529 .. 4.9726 / 4.9372 .. 4.9667
================  =====================================  =====================================

The other settings were each tried on their own at slow, and at all three
corners where they looked worth it:

==============================================  ===========================================================
Setting                                         Result
==============================================  ===========================================================
reset at 81.25 ns, step at cycle 17             5 to 8 % fewer iterations, figures within 0.1 kHz, 0.0014
                                                and 0.002 dB at the nominal corners, but stopped at ff,
                                                1.32 V, 0 C at 104 ns (doc/failures.rst)
reset at 112.5 ns, step at cycle 18             6 to 8 % fewer iterations than the new bench, ran at the
                                                five nominal and temperature points and in 25 mismatch
                                                samples (5 not run), but moved Q of typ sample 2 by
                                                +0.037 (0.75 of a tenth) and its f0 by -2.5 kHz
1 ns step limit                                 12 % fewer iterations, Q at slow +0.046
0.7 ns step limit, early reset, 16 samples      1 to 6 % fewer iterations, gain at typ +0.013 dB, Q of
                                                slow sample 2 +0.017
``trtol=14``                                    23 to 30 % fewer iterations at typ and slow, stopped at
                                                fast at 0.98 us, and at 104 ns with the early reset
``chgtol=1e-13``, early reset, 16 samples       40 % fewer iterations, f0 at slow +7.0 kHz
``itl4=20``                                     no change at all
==============================================  ===========================================================

The early reset was released 8.75 ns after a rising clock edge, as at 300 ns,
and the step followed it 14 cycles later in both, so the ring from reset
release was the same when the step came. Even so it moved f0 of fast sample 2
by -2.5 kHz, about half a tenth of its margin.

Ripple record
~~~~~~~~~~~~~

The ripple bench keeps its record, 32 samples from cycle 24 with the reset
released at 300 ns, and only stops at its last sample. Every figure of the
three corners and of slow sample 2 came out the same to the last digit
(common-mode rejection 48.51, 46.28 and 42.49 dB at typ, slow and fast).

We did not move the record, because its common-mode figure is not held to a
tenth of its margin at fast by any change of the waveform. With the reset
released at 81.25 ns and the record at cycle 17, the same distance after the
release, the bench read 47.33 dB at typ and 41.29 dB at fast. To find the
figure that the record should read, we ran the ripple deck at typ and fast
for 7.8 us (224 samples from cycle 24, 505 and 531 s of CPU). A fit of the
tone, an offset and one or two exponential drifts over any window of 128 to
192 samples after cycle 40 reads 48.28 to 48.48 dB at typ and 41.79 to
41.85 dB at fast. Against the middle of those, 48.41 and 41.82 dB, the CI
run's 42.49 dB at fast is 0.67 dB high (doc/failures.rst). A run of the same
length at slow (447 s) reads 46.81 to 46.96 dB against the bench's 46.28 dB,
with a solver floor of about 7 uV rms in place of 2 uV at typ and fast.

The output common mode decays through the record by about 400 uV, with time
constants of about 60 cycles (1.9 us at typ and 1.6 us at fast, the VCMR
filter) and about 20 cycles, and the 1 MHz line on it is 38 uV at typ and
80 uV at fast. In reset the rippled output common mode rises by 88 uV over the
first 11 cycles at typ while the response bench's quiet one stays flat, as a
slow path does with a sine that starts at its zero crossing. Over a single
ripple period a decay like this looks much like the tone. A drift term does not
cure that. The table gives the readings of 32 samples of the long runs from
three first cycles, with the bench's fit (ring and a linear drift), the ring
with a quadratic or an exponential drift of free rate, and an exponential
drift without the ring. The long-run figure follows each corner's name.

===========  ==========  ============  ============  ============  ============
Corner       from cycle  bench's fit   quadratic     exponential   exponential,
                                       and ring      and ring      no ring
===========  ==========  ============  ============  ============  ============
typ, 48.41   16          47.25         48.21         47.99         48.11
typ, 48.41   20          47.63         47.67         47.71         47.64
typ, 48.41   24          48.51         47.71         47.74         47.81
fast, 41.82  16          41.30         41.53         41.50         41.52
fast, 41.82  20          41.55         41.64         41.78         41.63
fast, 41.82  24          42.49         41.46         41.57         41.86
===========  ==========  ============  ============  ============  ============

The other fits read the typical corner 0.3 to 0.9 dB low from any first cycle
from 17 to 30. Part of that is real, because the line is still about 0.3 dB
smaller early in the run (64-sample windows read 48.08 dB from cycle 20 and
48.20 to 48.47 dB from cycle 44 on), and the solver floor of about 2 uV rms
moves a 32-sample reading by up to 0.3 dB even late in the run. The bench's own fit happens to read typical within
0.1 dB from cycle 24, and any other record or fit moves its figures by more
than the 0.25 dB that a tenth of the margin at fast allows. A figure that does
not hang on the record needs about two ripple periods, and with an exponential
drift 64 samples from cycle 20 read 41.80 to 41.89 dB at fast.

Cost
~~~~

One run of each bench, before / after:

================  =================  =================  =================  =================
Corner            response,          response,          ripple,            ripple,
                  iterations         CPU, s             iterations         CPU, s
================  =================  =================  =================  =================
typ_1p20V_27C     32411 / 22040      102.3 / 69.9       37628 / 36227      95.9 / 101.6
slow_1p08V_0C     34711 / 23647      79.2 / 62.4        40160 / 38601      102.0 / 111.2
fast_1p32V_70C    33398 / 22525      92.1 / 58.7        39507 / 37913      92.2 / 121.0
================  =================  =================  =================  =================

The shorter ripple runs took longer only because the machine was busier when
they ran. Scaled corner by corner by the iterations, the CI run's 51.5 minutes
of response runs become about 34.9 and its 58.3 minutes of ripple runs about
56.0, so the two benches give up about 19 of their 110 CPU minutes (17 %).
That is short of the fifth we aimed for. The model bench runs the same
response deck at typical for its comparison with the transistors, so it gains
a little as well, and its agreement row read 0.1295 % in place of the CI run's
0.1263 % (``signoff sim signoff/suitebiquad.toml model --corner
typ_1p20V_27C --samples 0`` at f30617d).
More would have to come from the ripple bench, which first needs a record and
a fit that read its common-mode figure independently of where the record
falls.

Start-up record and the VCMR start-up switch
--------------------------------------------

The fast-ramp record of the start-up bench stops at the first 0.5 us check
point at which the post-script finds the start with ``min_live_span`` of
started record after it. It cost 15.5, 18.0 and 14.5 CPU-minutes at typ, slow
and fast in the CI run of 7e554f3 (doc/runtime.rst), for start-up times of
7.44, 9.06 and 5.97 us, because the record ran 5 us past a late start.

What sets the start
~~~~~~~~~~~~~~~~~~~

We read the fast-ramp records of the CI run of a78dc36 (the same circuit)
with ``measure.startup`` itself, cycle by cycle. Every 5 mV reference band and
the 3 % current band are met well before the start, and the last test to pass
is the alive window on each core's output common mode, which must lie within
50 mV of VCMO. The output common mode follows VCMR, which still trails VCMO
through the 6 pF filter. Times are from the 95 % point of VDDA:

================  ==========  ==========  ==========  ==============  ==========
Corner            VCMI band   VCMO band   current     output CM       start
================  ==========  ==========  ==========  ==============  ==========
typ_1p20V_27C     3.87 us     4.22 us     6.16 us     7.41 us         7.44 us
slow_1p08V_0C     5.16 us     5.78 us     8.12 us     9.03 us         9.06 us
fast_1p32V_70C    2.78 us     3.91 us     4.28 us     5.94 us         5.97 us
================  ==========  ==========  ==========  ==============  ==========

Each column gives the last sample instant outside the band or window, worst
core, so the start is one clock later than the output CM column.

Shorter live span, offline
~~~~~~~~~~~~~~~~~~~~~~~~~~

We then cut the same records at each check point, as the deck's loop does,
and ran the post-script's test with a shorter ``min_live_span`` and a finer
check step. The first check point at which the test passes is where the run
would stop, and its figure is the one the bench would print:

================  ==================  ==================  ==================  ==================
Corner            5 us, 0.5 us step   3 us, 0.5 us step   2 us, 0.5 us step   2 us, 0.25 us step
================  ==================  ==================  ==================  ==================
typ_1p20V_27C     7.4368 at 13.0      7.4368 at 11.0      7.4368 at 10.0      7.4368 at 9.75
slow_1p08V_0C     9.0619 at 14.5      9.0619 at 12.5      9.0619 at 11.5      9.0619 at 11.25
fast_1p32V_70C    5.9682 at 11.5      5.9682 at 9.5       5.9682 at 8.5       5.9682 at 8.25
================  ==================  ==================  ==================  ==================

Each entry is the start-up time in us and the stop in us of simulated time.
No figure moves, even with a 1 us span. The start is set by the 50 mV window
on the output common mode, which is judged against VCMO at the same instant,
and not by the 5 mV bands, which are drawn around the values of the record's
last microsecond and so depend on where the record ends.

With the start-up switch
~~~~~~~~~~~~~~~~~~~~~~~~

The VCMR start-up switch (doc/supply_rejection.rst) moves the start to 4.78,
5.94 and 3.84 us (``signoff sim ... startup --samples 0`` at 541e09d, both
cores extracted, the deck unchanged). The start is then set by the output
common mode at typ and fast, as before, and by VCMO's 5 mV band at slow. The
same offline cut of those records gives:

================  ==========  ==========  ==========  ==========  ==================
Corner            5 us        3 us        2 us        1 us        slow ramp, 3 us
================  ==========  ==========  ==========  ==========  ==================
typ_1p20V_27C     4.7805      4.7805      4.7805      4.7805      1.4133 / 1.4445
slow_1p08V_0C     5.9369      5.9369      5.7806      5.3119      1.4759 / 1.4759
fast_1p32V_70C    3.8432      3.8432      3.8432      3.8432      1.1318 / 1.1318
================  ==========  ==========  ==========  ==========  ==================

The first four columns are ``start_us`` in us for each ``min_live_span`` with
the 0.5 us check step. At slow VCMO is still about 1 mV below its later level
2 us after the start, so with a 2 us span the final values that the 5 mV bands
are drawn around come out low and VCMO enters its band early. The bench
therefore keeps 3 us, which moves no fast-ramp figure. The last column is the slow-ramp figure
with the 24.75 us record and with the 22.75 us record that a 3 us span gives,
in us. It moves by 0.03 us at typ, against a margin of 8.6 us.

The deck now has ``min_live_span`` 3 us, its first check at 6 us (the earliest
stop is 7 us, at fast) and records of at most 13.25 and 22.75 us. A finer
check step of 0.25 us stopped no record earlier.

The runs of the shortened deck (``signoff sim ... startup --corner CORNER
--samples 0`` at 06c6df5, both cores extracted, the circuit of 541e09d) give
the figures that the offline cut predicted. The CPU minutes are the ngspice
process's user time, read every 10 s while other runs shared the machine, and
those of the CI run are its wall times (doc/runtime.rst):

================  ==================  ==================  ==================
Corner            start_us            start_slow_ramp_us  CPU minutes
================  ==================  ==================  ==================
typ_1p20V_27C     4.7805 / 4.7805     1.4133 / 1.4445     13.3 / 8.3
slow_1p08V_0C     5.9369 / 5.9369     1.4759 / 1.4759     14.3 / 10.3
fast_1p32V_70C    3.8432 / 3.8432     1.1318 / 1.1318     10.2 / 7.6
================  ==================  ==================  ==================

Each entry is the 541e09d run with the former deck, then the 06c6df5 run. The
fast-ramp records stop at 8.0, 9.0 and 7.0 us, against 10.0, 11.5 and 9.0 us
with the former deck and 13.0, 14.5 and 11.5 us in the CI run of a78dc36
without the switch, which took 15.5, 18.0 and 14.5 minutes. The bench now
costs about 26 CPU-minutes at the three corners, against 48.

CI run of 495b190
-----------------

The CI run of 495b190 (bash .ci/run on a clean clone, 8 cores) carries every
change above, with the timed VCMR start-up switch in the drawn core. It took
23 min 8 s and 162 CPU minutes, against 30 min 19 s and 215 in the CI run of
7e554f3 (doc/runtime.rst). Each nominal figure is within a tenth of its
margin of the runs above (the tone's THD at slow reads -75.66 dBc, against
-75.80 with the new record on the former circuit). The
mismatch figures are not comparable sample by sample, because the five new
devices of the bias cell take their own draws, so a sample of a given seed has
other mismatch than before. The ranges of the ten samples, both cores
extracted:

=====================================  ===================  ===================
Row, corner                            7e554f3              495b190
=====================================  ===================  ===================
f0 under mismatch, typ (MHz)           4.029 to 4.034       4.027 to 4.033
f0 under mismatch, slow (MHz)          3.991 to 4.005       3.993 to 4.003
f0 under mismatch, fast (MHz)          4.033 to 4.037       4.033 to 4.037
Q under mismatch, typ                  4.988 to 5.023       4.998 to 5.017
differential rejection, typ (dB)       51.82 to 70.47       47.78 to 75.61
differential rejection, slow (dB)      47.74 to 70.04       48.09 to 69.13
differential rejection, fast (dB)      56.51 to 72.89       55.08 to 67.14
core output CM offset, typ (mV)        -19.83 to 23.39      -14.52 to 14.95
=====================================  ===================  ===================

Every range stays inside its row. The lowest differential rejection at typ
fell by 4 dB with the new draws, and keeps 7.8 dB over the 40 dB row.
