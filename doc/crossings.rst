Crossings
=========

The three corners of the specification pair slow devices with a low supply
and a cold die, and fast devices with a high supply and a hot die. A block can
be worst at a crossing of these instead, so each block's shortest bench was run
once more at ss, 1.08 V and 70 C, at ff, 1.08 V and 70 C, at ff, 1.32 V and
0 C, and with the passives on the other side of the transistors (res and cap
bcs with ss, wcs with ff). The first three are ``signoff sim ... --corner
CORNER --at temp=T`` (and ``--at vdd=1.08`` for ff at 1.08 V) on the slow or
fast corner. The passive crossings need corners that the locked configuration
does not have, so they ran from a copy of the configuration with those corners
added, outside the project.
All figures are from the schematic.

Centre frequency and Q
----------------------

The response bench, with the OTA at 1.29 times its first currents and doubled
boosters (commit 0fccf38):

==============================  =========  =====
Case                            f0, MHz    Q
==============================  =========  =====
ss, 1.08 V, 0 C (slow)          3.993      5.16
ss, 1.08 V, 70 C                3.985      5.18
tt, 1.2 V, 27 C (typical)       4.030      5.00
ff, 1.32 V, 70 C (fast)         4.034      4.98
ff, 1.32 V, 0 C                 4.035      4.97
ff, 1.08 V, 70 C                4.030      4.97
ff with wcs passives            4.023      5.02
ss with bcs passives            none       none
==============================  =========  =====

Every case keeps f0 inside half of its 2 % window (3.96 to 4.04 MHz), the
ff, 1.32 V, 0 C case by 5 kHz. Two of the crossings are rows of the project's
own configuration on the response bench, centre_frequency_slow_hot (ss, 1.08 V,
70 C) and centre_frequency_fast_cold (ff, 1.32 V, 0 C).

The ss case with bcs passives found no transient operating point at that
commit. Both passive crossings were run again at commit 398abc1, with the
10 Gohm node shunts and both cores extracted:

==============================  =========  =====  ==========  ============
Case                            f0, MHz    Q      gain, dB    current, mA
==============================  =========  =====  ==========  ============
ss, 1.08 V, 0 C, bcs passives   4.029      5.01   -0.02       2.45
ff, 1.32 V, 70 C, wcs passives  4.023      5.02   0.01        2.26
==============================  =========  =====  ==========  ============

The alive windows of the post-script are kept for the three named corners, so
these two runs were judged with the slow and fast windows. The bias current
follows the resistors, and the ff case with wcs passives draws 2.26 mA, below
the 2.72 mA floor of the fast window. Its figures were read with that one
current check left out, and every other alive check passed.

Block benches
-------------

At commit fa35d62:

==============================  ==============  ==============  =====================
Case                            switch, ohm     stress, V       junction forward, V
==============================  ==============  ==============  =====================
ss, 1.08 V, 70 C                198             1.417           0.147 to 0.178
ff, 1.08 V, 70 C                117             1.402           0.147 to 0.178
ff, 1.32 V, 0 C                 59              1.592           0.147 to 0.178
ss with bcs passives            277             1.398           0.147 to 0.178
ff with wcs passives            58              1.614           0.147 to 0.178
==============================  ==============  ==============  =====================

Over the same cases the core's supply rejection to the output common mode
(corepsrr) was 43.3 to 48.2 dB, lowest at ff, 1.08 V, 70 C, the loop bench gave
at least 95.8 degrees differential and 74.0 degrees common-mode margin, the
CMFB's common-mode shift at 0.6 Vppd was 8.7 to 13.8 mV, and the least NMOS
cascode current while slewing 45.9 to 86.1 uA. Every one meets its row. The
boot charger's junction is forward-biased at every case, as at the three
corners (signoff/pending).

VCMR spans 0.531 to 0.565 V over ss, tt and ff at 0, 27 and 70 C and falls by
0.3 to 0.4 mV/K (bias bench, commit fa35d62). The 87 mV error at ss and 70 C
that doc/failures.rst records came before the rsil resistor of the bias cell,
so no CTAT term was added. A small PTAT term would flatten the remaining slope.
