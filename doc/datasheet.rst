suitebiquad datasheet
=====================

Fully differential switched-capacitor bandpass biquad, IHP SG13G2, sg13_lv
devices, 1.2 V. Centre 4 MHz at a 32 MHz clock (one eighth of the clock), Q 5,
0 dB centre gain. Each core is a folded-cascode OTA with a continuous-time
common-mode feedback loop that senses the outputs with a source-degenerated
pseudodifferential NMOS pair, and its own self-biased references.

Every figure in this sheet is from the **schematic** (transistor level, with
junction areas and estimated wire loads). No figure is from an extracted layout
or from the model yet: the core is not drawn and the model is not written (see
signoff/pending). Each figure names the run that made it.

Ports
-----

========  ====================================================================
Port      Function
========  ====================================================================
INP, INN  differential input into the unswitched capacitors K2, so its DC level
          does not reach the summing nodes; the benches drive it at 0.55 V
          through 200 ohm
OUTP,     differential output of core 2, common mode at VCMO (about 0.55 V);
OUTN      settles in phase 1 (CLK high) and is valid in phase 2 (CLK low)
CLK       32 MHz clock, VDDD levels; high is phase 1
RSTN      active-low reset, released through a two-flop synchroniser
VDDA      analog supply, 1.08 to 1.32 V
VDDD      clock generator and bootstrap supply, at the same level as VDDA
VSS       ground
========  ====================================================================

While RSTN is low the clock generator holds phase 1 and asserts its reset
phase: each summing node is tied to its core's VCMI and each core's outputs
are shorted together, so that the CMFB charges the integrating capacitors to
VCMO minus VCMI. The filter starts from that state when RSTN rises.

Transfer function
-----------------

H(z) = K2 K5 (z - 1) / (z^2 + (K4 K5 + K5 K6 - 2) z + 1 - K5 K6), with the
output sampled at the end of phase 2. The capacitors are integer counts of a
98.49 fF cap_cmim unit (8.05 um square), C_I of 17 units (1.674 pF), with one
4.05 um plate in K4 and one in K6. The ratios are predistorted for a centre
1.0 % above 4 MHz, the middle of the settling error that the transistor filter
showed at the three corners; the netlist's H(z) centres at 4.0394 MHz with Q
4.996 and -0.01 dB (``python3 -m sizing.caps --check``).

Operating conditions
--------------------

Corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and
fast (ff, 1.32 V, 70 C, passives bcs). Mismatch: ten fixed-seed samples.

Figures
-------

The table below is generated from the values that the sign-off run wrote
(``scripts/results_table.py``); rows that the run did not reach say "not run".
Rows that are not met are listed, with their measured figure and reason, in
signoff/pending.

.. include:: results.rst

The three mismatch rows print no figure in that run because sample 4 is not
alive (a summing node 30.6 mV from VCMI against 30 mV) and sample 5 of the
response bench finds no operating point. The live samples gave 4.0134 to
4.0214 MHz, Q 5.023 to 5.057 and 50.5 to 66.7 dB of differential ripple
rejection. The noise estimate was 220.9 uV at typ and 236.3 uV at fast, and
the slow run found no operating point (doc/failures.rst).

Response at typical
-------------------

.. image:: response_typ.png
   :width: 480

|H| from the differenced step response of the response bench at typical, from
``signoff sim signoff/suitebiquad.toml response --corner typ_1p20V_27C``, the run
that ``make sim`` makes (schematic): 4.020 MHz, Q 5.03, +0.02 dB. The plot was
made by ``python3 -m measure.plot_response`` from that run's record.

Block figures
-------------

The project's own rows (switch on-resistance, device stress, cascode current
while slewing, CMFB shift, settling windows, non-overlap, VCMR ripple, bias
start-up, summing-node hold) come from block benches on the schematic and
stand in the table above at every corner.

Output common mode under mismatch (``tb/blocks/core_offset.sp``, row
cm_offset_mismatch, ten fixed-seed samples, one core, ``signoff sim``,
schematic): -20.5 to +7.4 mV from VCMO at typical, -18.0 to +9.2 mV at slow and
-23.6 to +6.0 mV at fast.

Supply current
--------------

The design budget is 1.8 mA for the whole filter (the specification allows
3.6 mA at typical): two OTAs of about 670 uA with their gain boosters, two CMFBs
of about 148 uA, two bias generators and the clock generator with the switch
drivers and bootstraps. The boosters and the CMFB's doubled sense current take
the filter above that budget (doc/error_budget.rst). The measured total is the
tone bench's idd_ma in the table above.

Known limits of this version
----------------------------

- Noise is an estimate: ngspice has no periodic noise analysis, so the noise
  bench folds the sampled kT/C of each branch through the sampled transfer
  functions and adds the OTAs' .noise in each held phase.
- The OTA's unity-gain frequency at slow is about 143 MHz at a feedback factor
  of 0.46, short of the 175 MHz of the error budget; the centre frequency and Q
  at slow are in the table.
- At each plate-switch edge the boot capacitor's top plate dips up to 0.18 V
  below VDDD for under 1 ns, a brief forward bias of the charger's well
  junction (doc/failures.rst).
- VCMO dips about 20 mV after each plate transfer and its buffer recovers
  with an overshoot, standing about 15 mV above its quiet value at the sample
  instant (tone bench, typical).
- The output common mode falls with the square of the differential swing, by
  up to about 13 mV at the peaks of 0.6 Vppd at slow (row cmfb_shift). This is
  the pseudodifferential sense pair's own behaviour, which the resistors in its
  sources reduce.
- Mismatch runs ten fixed-seed samples at each of the three corners in the
  sign-off run.
- VCMR spans 0.531 to 0.565 V over ss, tt and ff at 0, 27 and 70 C
  (doc/crossings.rst), and f0 at the crossings ss, 1.08 V, 70 C and ff,
  1.32 V, 0 C is a row of the sign-off run.
