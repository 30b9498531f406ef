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
stopped at typ on a numerical overflow ("out of range for *") and gave the same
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
