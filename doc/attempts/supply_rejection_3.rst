Supply rejection at fast, attempt 3: the stack top spaced in the layout
========================================================================

After attempt 2 the fast corner met the 40 dB aim by 1.2 dB on the ripple
bench and 0.5 dB on corepsrr, and corepsrr gave 39.7 dB at ff, 1.08 V and
70 C. On the corepsrr bench of 20079ff at fast, with the extracted netlist
edited, VCMR carried 0.0074 V/V and the OTA's bias paths only 0.0024 V/V, so
VCMR was still the larger part. Deleting VCMR's 16 fF to the CMFB's reference
diode gained 0.7 dB. The larger lever was VCMO, which follows the stack top
(``vcmr_stack``). The stack top had 45.7 fF to the VCMO buffer's node ``vox``
and 20.6 fF to ``voy``, both of which ride on VDDA, against its 2.6 pF.

Change (commit aa989cf): ``xbias.vcmr_stack`` joins the spaced nets of
``layout/core.py``, so its tracks and its column keep a free slot on each
side. Its capacitor ``xcr`` then goes into the band with the other capacitors
on spaced nets. The couplings fall to 21.9 fF to ``vox`` and 7.3 fF to
``voy``, and the cell grows from 141,286 to 144,165 um2. Spacing ``vox`` as
well gave 17.0 fF to the stack top but no more rejection (41.8 dB at fast on
corepsrr) for 146,530 um2, so it was dropped.

========================================  ==========  ==========  ==========
Figure (aa989cf, both cores extracted)    typ         slow        fast
========================================  ==========  ==========  ==========
ripple psrr_cm_db                         48.51       46.28       42.49
ripple psrr_diff_db                       80.54       84.31       81.38
corepsrr cm_psrr_db                       47.45       57.07       41.80
corepsrr vcmr_psrr_db                     45.45       46.01       43.68
corepsrr vcmo_psrr_db                     26.90       28.31       24.87
biasstart startf_us                       1.253       1.267       1.036
biasripple vcmr_ripple_mv                 0.0229      0.0213      0.0272
cmoffset cm_offset_mv                     0.042       2.169       -2.193
cmshift cm_shift_mv                       10.70       12.63       9.74
========================================  ==========  ==========  ==========

Every run is ``signoff sim signoff/suitebiquad.toml BENCH --samples 0`` at
aa989cf. The biasstart and biasripple benches run the schematic bias cell,
and cmoffset is a DC figure, so none of them can see the wiring. cmshift runs
the extracted core.

Kept.
