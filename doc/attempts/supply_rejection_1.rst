Supply rejection at fast, attempt 1: a wider VCMR filter and a larger xcfp
===========================================================================

At fast the output common mode carried 35.4 dB of rejection on the ripple
bench (CI run of 29cf0ad). On the corepsrr bench with the extracted core of
e490b13 it read 35.1 dB, and we split that into its paths by editing the
extracted netlist and reading the phasors at 1 MHz:

- VCMO carried 0.078 V/V, and the filter's pole (0.5 Mohm of rhigh, which is
  only 0.37 Mohm at fast, and 3 pF) let 0.012 V/V of it through to VCMR.
- The CMFB's reference diode node, which rides on VDDA, coupled 0.009 V/V into
  VCMR through the reference pair's gate-to-drain capacitance and 16 fF of
  wiring.
- The rest came from the bias currents of the OTA. The PMOS loads and tail
  (gate IBN1) and the NMOS folding sinks (fed from IBP1, whose mirror hangs
  from ``vbpf``) each carry a ripple current that alone gives 36 to 40 dB
  (on the netlist of c83d6c0), and the two cancel to within 0.005 V/V.

VCMO itself followed ``vcmr_stack``, whose ripple came from the stack source's
gate ``vbpf`` missing VDDA by 3.6 %, because the drawn ``vbpf`` has about
30 fF to quiet nets against the 0.94 pF of ``xcfp``.

Change (commit c83d6c0):

.. code-block:: spice

   xcfp vbpf VDDA cap_cmim w=35.4u l=35.4u $ 1.9 pF to VDDA
   xrvf VCMO VCMR VSS rppd w=0.5u l=657u $ 0.33 Mohm at typ, no DC current
   xcvf VCMR VSS cap_cmim w=64u l=64u $ 6 pF

The doubled filter capacitor halves the reference pair's coupling into VCMR.
rppd spreads by about 9 % over the corners where rhigh spreads by a factor of
two, so the new resistor is sized for the time constant that rhigh gave at
slow (2.2 us), where the start-up is longest. At fast the pole then sits 1.6
times lower than before. The larger ``xcfp`` brings ``vbpf`` closer to VDDA,
which lowers the stack's ripple and moves the IBP1 path so that it cancels more
of the IBN1 path. The cell stays at 140,491 um2.

========================================  ==========  ==========  ==========
Figure (c83d6c0, both cores extracted)    typ         slow        fast
========================================  ==========  ==========  ==========
ripple psrr_cm_db                         45.61       53.60       41.19
corepsrr cm_psrr_db                       44.19       49.78       40.42
corepsrr vcmo_psrr_db                     25.69       26.68       24.03
biasstart startf_us                       1.655       2.454       1.047
biasripple vcmr_ripple_mv                 0.0230      0.0214      0.0271
cmoffset cm_offset_mv                     0.042       2.169       -2.193
cmshift cm_shift_mv                       10.70       12.63       9.72
========================================  ==========  ==========  ==========

Every run is ``signoff sim signoff/suitebiquad.toml BENCH --samples 0`` at
c83d6c0. The biasstart and biasripple figures are from the schematic bias
cell, as those benches run it. The row bias_start (2 us) fails at slow. Before
the change it read 0.899, 1.483 and 0.314 us, and the same bench with only
``xcfp`` back at 0.94 pF gives 0.899, 1.483 and 0.313 us, so the larger
``xcfp`` alone costs the time. The bias cell has to draw its charge through
the 100 kohm of ``xrfp`` at power-up.

A 9 pF filter capacitor with 0.22 Mohm of rppd (the same change otherwise)
gave 45.4, 52.3 and 41.1 dB on corepsrr, and 47.1 and 50.2 dB on the ripple
bench at typ and slow, but the ripple bench stopped at fast with "timestep
too small" on node vdda at 1.26 us, on a clock edge, where it has stopped
before (doc/solver.rst). It was not kept.

Kept in part: the filter and ``xcfp`` stay, and attempt 2 repairs the bias
start-up.
