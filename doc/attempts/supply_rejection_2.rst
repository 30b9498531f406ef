Supply rejection at fast, attempt 2: a start-up switch across xrfp
===================================================================

Attempt 1 met the 40 dB aim at fast but took the bias start-up at slow to
2.45 us against the 2 us row. At power-up ``vbpf`` sits at VDDA on ``xcfp``,
and the beta multiplier has to pull its 1.9 pF down through the 100 kohm of
``xrfp``. A smaller resistor with the same capacitor was tried first on the
corepsrr deck of c83d6c0 with the extracted netlist edited (50 kohm in place
of 100 kohm). It gave 43.7, 50.7 and 39.2 dB at typ, slow and fast, because the
gate line then filters less of ``vbp``'s own error.

Change (commit 20079ff): an NMOS switch across ``xrfp``, on the start-up node
``st``, which is high until ``vbn`` comes up and then sits near 10 mV. Once the
bias runs, the switch's gate sits 0.6 to 0.8 V below its source and drain, so
it leaves the filter alone.

.. code-block:: spice

   xms5 vbpf st vbp VSS sg13_lv_nmos w=1u l=0.5u

The layout script places ``xms5`` in the bias_n row after ``xms4``, and the
cell grows from 140,491 to 141,286 um2. The planted fault ``dead_startup.patch`` was rewritten
for the new line numbers. Its change is the same.

========================================  ==========  ==========  ==========
Figure (20079ff, both cores extracted)    typ         slow        fast
========================================  ==========  ==========  ==========
ripple psrr_cm_db                         46.66       46.98       41.19
ripple psrr_diff_db                       97.03       81.43       82.82
corepsrr cm_psrr_db                       45.27       52.72       40.48
corepsrr vcmr_psrr_db                     44.52       45.36       42.56
corepsrr vcmo_psrr_db                     25.14       26.41       23.37
biasstart startf_us                       1.253       1.267       1.036
biasstart iddf_ua                         135.0       114.9       163.0
biasripple vcmr_ripple_mv                 0.0229      0.0213      0.0272
cmoffset cm_offset_mv                     0.042       2.169       -2.193
cmshift cm_shift_mv                       10.70       12.63       9.72
========================================  ==========  ==========  ==========

Every run is ``signoff sim signoff/suitebiquad.toml BENCH --samples 0`` at the
commit named. The biasstart and biasripple benches run the schematic bias
cell. The start-up at slow is now shorter than before the first attempt
(1.483 us), while typ and fast take 0.35 and 0.72 us longer, because ``vbpf``
still settles through ``xrfp`` once ``st`` lets go. ``signoff run
signoff/core.toml -j 2`` passed at this commit. With the planted fault's patch
applied to a copy of aa989cf, whose bias cell is the same, biasstart gave
19.96 us and 19.5 uA at typ, no start at slow and 5.99 us at fast, so both
rows of that fault still fail.

Kept.
