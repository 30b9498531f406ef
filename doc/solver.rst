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
