suitebiquad datasheet
=====================

suitebiquad is a fully differential switched-capacitor bandpass biquad for the
receive path of a wearable ultrasound patch, on IHP SG13G2 with sg13_lv
devices at 1.2 V. It is centred at 4 MHz, one eighth of its 32 MHz clock, with
a Q of 5 and 0 dB centre gain. Each of its two cores is a folded-cascode OTA
with gain boosters, a continuous-time common-mode feedback loop that senses
the outputs with a source-degenerated pseudodifferential NMOS pair, and its own
self-biased references. The loop keeps supply ripple out of the output common
mode, which is the figure that matters beside the beamforming logic.

Every figure below is marked with the netlist it was simulated on:

- **extracted**: both cores from their drawn layout, extracted by Magic, with
  the switch network and the clock generator from their schematics and
  estimated wire loads;
- **schematic**: a block's schematic alone, with junction areas and estimated
  wire loads;
- **model**: the real-number SystemVerilog model, whose parameters come from
  block benches of the extracted core at the same corner (doc/model.rst).

Block diagram
-------------

.. code-block:: text

    CLK, RSTN --> clkgen --> PHI1 PHI1D PHI2 PHI2D RST (and complements)
                                 (to every switch in swcap)

    INP/INN --K2 (unswitched)------------>+
    OUT ------K6 (unswitched)------------>[core 1] --V1--K5 (switched, delaying)--> [core 2] --OUT--> OUTP/OUTN
    OUT ------K4 (switched, non-delaying)->+
    core = folded-cascode OTA + CT CMFB + self-biased references (one drawn cell)

Pins
----

========  ====================================================================
Pin       Function
========  ====================================================================
INP, INN  differential input into the unswitched capacitors K2, so its DC level
          does not reach the summing nodes; the benches drive it at 0.55 V
          through 200 ohm
OUTP,     differential output of core 2, common mode at VCMO (about 0.56 V);
OUTN      settles in phase 1 (CLK high) and is valid in phase 2 (CLK low);
          the benches load each side with 0.5 pF, as a next sampling stage
CLK       32 MHz clock at VDDD levels; high is phase 1
RSTN      active-low reset, released through a two-flop synchroniser
VDDA      analog supply, 1.08 to 1.32 V
VDDD      clock generator and bootstrap supply, at the level of VDDA
VSS       ground
========  ====================================================================

While RSTN is low the clock generator holds phase 1 and asserts its reset
phase. Each summing node is then tied to its core's VCMI and each core's
outputs are shorted together, so the CMFB charges the integrating capacitors
to VCMO minus VCMI. The filter starts from that state two clock edges after
RSTN rises.

Operating conditions
--------------------

=====================  ===========================================================
Condition              Range
=====================  ===========================================================
Supply (VDDA, VDDD)    1.08 to 1.32 V, together
Temperature            0 to 70 C
Clock                  32 MHz nominal; the model runs from 24 to 40 MHz
Output swing           0.6 Vppd differential for the THD figure
Corners signed off     typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives
                       wcs) and fast (ff, 1.32 V, 70 C, passives bcs), with ten
                       fixed-seed mismatch samples at each for f0, Q and the
                       differential ripple rejection
=====================  ===========================================================

The crossings (ss at 70 C, ff at 1.08 V and 70 C, ff at 0 C, and passives on
the side opposite the transistors) were run once on each block's shortest
bench (doc/crossings.rst), and f0 at ss, 1.08 V, 70 C and at ff, 1.32 V, 0 C is
a row of every sign-off run.

Transfer function
-----------------

H(z) = K2 K5 (z - 1) / (z^2 + (K4 K5 + K5 K6 - 2) z + 1 - K5 K6), with the
output sampled at the end of phase 2. The capacitors are integer counts of a
98.49 fF cap_cmim unit (8.05 um square), with C_I of 17 units (1.674 pF) and
one 4.05 um plate in K4 and one in K6. The ratios are predistorted for a
centre 1.0 % above 4 MHz, which is about the settling error of the transistor
filter, and the netlist's H(z) centres at 4.0394 MHz with Q 4.996 and -0.01 dB
(``python3 -m sizing.caps --check``).

Figures
-------

The table is generated from the values of the sign-off run that it names
(``scripts/results_table.py``). Each row holds at every corner that it lists.
The noise row is an estimate: ngspice has no periodic noise analysis and its
devices are silent in transient, so the noise bench folds the sampled kT/C of
each branch through the sampled transfer functions and adds the OTAs' .noise in
each held phase. Rows that are not met stand, with their figures and reasons,
in signoff/pending.

.. include:: results.rst

Curves
------

.. image:: response_corners.png
   :width: 480

The magnitude of the two-pole fit to the sampled step response of the response bench at
each corner (extracted, from the nominal runs of the CI run of 495b190, drawn
by ``scripts/datasheet_plots.py``).

.. image:: psrr_sweep.png
   :width: 480

Rejection of ripple on VDDA against its frequency, for the output common mode
and for VCMR, on one extracted core with its capacitive load (the corepsrr
bench, small signal, ``signoff sim`` at commit 495b190 at the three corners,
because the sign-off run has no row on this bench). At 1 MHz it reads 47.2,
56.3 and 41.6 dB at typ, slow and fast. The specification's row is 20 dB at 1 MHz on the whole
clocked filter, and the project holds 40 dB there. The ripple bench reads the
clocked filter's common mode from one ripple period, in which the output common
mode still decays by about 0.4 mV with the VCMR filter. Runs of 7.8 us read
48.3 to 48.5, 46.8 to 47.0 and 41.8 dB over longer windows at typ, slow and
fast (ripple bench, commit a78dc36, nominal, both cores extracted), so the table's fast figure is
about 0.7 dB high and its slow figure about 0.6 dB low.

.. image:: runs/sweep_clock.png
   :width: 480

Centre frequency against clock frequency from 24 to 40 MHz (model,
``make sweep-clock``, doc/runs/sweep_clock.rst).

.. image:: runs/sweep_twotone.png
   :width: 480

Third-order products of two tones near 4 MHz against output level (model,
``make sweep-twotone``, doc/runs/sweep_twotone.rst).

.. image:: core_layout.png
   :width: 480

The drawn core (OTA, CMFB and bias) from ``layout/core.py``: common-centroid
input, sense and reference pairs with dummies, matched bias mirrors, guard
rings and substrate ties, and MIM capacitors over the devices (doc/layout.rst).

Supply current
--------------

The design budget is 1.8 mA for the whole filter and the specification allows
3.6 mA at typical. The measured total is the tone bench's idd_ma in the table.
The gain boosters and the CMFB's doubled sense current take the filter above
the design budget (doc/error_budget.rst).

Known limits of this version
----------------------------

- Noise is the estimate above, and misses the 200 uV stretch row. The sampled
  kT/C sets almost all of it, and about 3 pF of C_I and 3 mA would be needed.
- At each plate-switch edge the boot capacitor's top plate dips up to 0.17 V
  below VDDD for under 1 ns, a brief forward bias of the charger's well
  junction (row boot_junction_reverse, out of reach after three attempts in
  doc/attempts).
- The output common mode falls with the square of the differential swing, by
  up to about 13 mV at the peaks of 0.6 Vppd at slow (row cmfb_shift). This is
  the pseudodifferential sense pair's own behaviour, which the resistors in its
  sources reduce.
- VCMR is filtered by a 2 us pole to keep supply ripple out of it. The
  start-up figure counts VCMO and VCMI within 5 mV and the supply current
  within 3 % of their final values, with each output common mode within 50 mV
  of VCMO. VCMR, and with it the output common mode, reaches its final value
  later, through that pole.
