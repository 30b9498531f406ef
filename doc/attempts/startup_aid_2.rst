Start-up aid, attempt 2: switch released by a timed ramp
========================================================

The NMOS switch ``xms6`` again shorts ``xrvf`` after power-up, but its gate
(``hold``) no longer watches VCMR. A 0.29 pF capacitor (``xcsd``) on the node
``delay`` starts at VSS and is charged by a weak PMOS copy of the bias current
(``xms7``, gate on ``vbp``) from the moment the beta multiplier starts. An
inverter (``xms8``, ``xms9``) holds the switch on until ``delay`` reaches its
threshold:

.. code-block:: spice

   xms6 VCMO hold VCMR VSS sg13_lv_nmos w=4u l=0.5u
   xms7 delay vbp VDDA VDDA sg13_lv_pmos w=0.15u l=8u
   xms8 hold delay VDDA VDDA sg13_lv_pmos w=1u l=1u
   xms9 hold delay VSS VSS sg13_lv_nmos w=1u l=1u
   xcsd delay VSS cap_cmim w=14u l=14u

Nothing of the aid hangs on VCMR except the switch's own channel and junction,
and no node of it sits between the rails in steady state. At the operating
point ``delay`` is within 10 mV of VDDA and ``hold`` within 10 uV of VSS (bias
cell alone, schematic), so the switch is off from the first time point of
every bench that starts from its operating point (response, ripple, tone,
settle, cmstep). The ramp is 20 to 50 nA into 0.29 pF, so ``hold`` falls from
90 % to 25 % of VDDA in about 0.6 us, with no edge of its own.

Timing
------

The release time was set on the bias cell alone (a copy of the biasstart deck
with 2 pF on VCMO and 0.1 pF on VCMR, schematic, 10 ns ramp). The
first sizing (0.94 pF, ``xms7`` 0.3 um wide) released ``hold`` 6.2, 8.2 and
4.5 us after the ramp at typ, slow and fast. In the whole filter VCMO stayed
5 to 6 mV below its level without the switch for as long as the switch was on,
and the start-up bench read 5.50 us at typ, set by VCMO's own 5 mV band
(commit 3b5aace). The final sizing brings ``hold`` below 0.3 V at 3.8, 5.8 and
2.6 us on the same deck. In the whole filter the switch lets go earlier, as
the output common mode starts to trail VCMO about 2 us after the ramp at typ.
The start-up deck does not record ``hold``, so the release in the filter was
not measured.

Results
-------

============================================  ==========  ==========  ==========
Figure                                        typ         slow        fast
============================================  ==========  ==========  ==========
startup start_us, without the switch          7.44        9.06        5.97
startup start_us, with the switch             4.78        5.94        3.84
startup start_slow_ramp_us, without           2.13        4.32        1.13
startup start_slow_ramp_us, with              1.41        1.48        1.13
ripple psrr_cm_db, without                    48.51       46.28       42.49
ripple psrr_cm_db, with                       48.65       46.17       42.22
ripple psrr_diff_db, without                  80.54       84.31       81.38
ripple psrr_diff_db, with                     82.52       79.72       79.15
biasstart startf_us, without                  1.25        1.27        1.04
biasstart startf_us, with                     1.24        1.25        1.03
biasstart vcmo_offsets_mv, without            1.03        4.95        0.25
biasstart vcmo_offsets_mv, with               0.22        0.40        0.11
response f0_mhz, without                      4.0305      3.9992      4.0345
response f0_mhz, with                         4.0306      3.9990      4.0345
response q, without                           5.0081      5.1198      4.9667
response q, with                              5.0082      5.1215      4.9659
cmstep settle_ns, without                     5.20        6.20        4.43
cmstep settle_ns, with                        5.28        6.21        4.52
settle summing1_hold_mv, without              -8.71       -7.93       -8.85
settle summing1_hold_mv, with                 -8.75       -7.94       -8.93
============================================  ==========  ==========  ==========

The rows without the switch are the CI run of a78dc36. Those with it are
``signoff sim signoff/suitebiquad.toml BENCH --samples 0`` at 541e09d, both
cores extracted, with the start-up bench's record of that commit (5 us of live
span), and the cmstep and settle rows at 82b74e3, whose core is drawn as at
541e09d. The settle bench's ``summing1_drift_uv``, which no row judges, rose
from 77, 81 and 167 to 104, 110 and 188 uV. The tone bench at
82b74e3 reads a THD of -91.74, -75.99 and -85.03 dBc at typ, slow and fast,
against -91.55, -76.06 and -85.13 dBc, and the same supply current to 0.2 uA.

The response bench at fast with ``--samples 10`` ran every sample, mismatch
sample 6 included, with f0 from 4.0330 to 4.0363 MHz and Q from 4.9618 to
4.9765, and so did its runs at 0 and 70 C. Note that the samples draw other
mismatch than before, because the cell has more devices. The loop bench on the
split core (82b74e3) gives phase margins of 96.85, 111.85 and 92.32 degrees
differential and 69.11, 69.73 and 69.12 degrees common mode at typ, slow and
fast, against 96.86, 111.87, 92.33, 68.91, 69.51 and 68.92 degrees before.
The start-up bench with its shortened record (06c6df5) reads the same three
start-up times. With the fault patch ``dead_startup`` applied to a copy, the
biasstart bench still misses both of its rows.

At slow the start is set by VCMO's own band, and at typ and fast by the output
common mode, which trails VCMO by up to 60 mV at typ once the switch lets go.
Releasing it later would gain at typ and fast, but the first sizing shows that
the switch then holds VCMO low, so the present timing is kept. The aid is kept.
