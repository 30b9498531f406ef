Real-number model
=================

The model (``model/biquad.sv``) is event-driven SystemVerilog with real
values, and it carries the records that are too long for transistors. Each
integrator keeps the differential charge on its summing node. When a branch
joins the summing node and its plate moves, the output settles towards the
level that this charge and the OTA's DC transfer allow, first at the slew limit
and then with one pole, until the early phase opens the summing-node switch.
The branch then leaves with its own charge, so an unsettled output costs charge
exactly as it does in the circuit. Core 2 settles fully on its own charge while
it holds, and core 1 keeps settling in phase 1 through K2 and K6 with its own
time constant.

The settling time of each phase is the time from the delayed phase's fall
(PHI1DB or PHI2DB, when the plate switches conduct) to the early phase's fall,
so the model takes its timing from the phases that drive it. Run alone, it gets
them from ``biquad_model_clock``, whose clock period is a parameter and whose
gaps and plate delay come from the gaps bench of clkgen.

Parameters
----------

Every figure except the capacitor ratios comes from block benches of the
extracted core at the corner of the run (the ``model`` bench).

=====================================  ================================  ================================================
Parameter                              Source                            Meaning
=====================================  ================================  ================================================
K2, K4, K5, K6                         ``make model-ratios``             ratios to C_I, from the cap_cmim plates of ip/swcap.sp
CP                                     fixed, 0.085                      summing-node parasitic over C_I (OTA input and wiring)
A0, VSAT_V                             tb/blocks/core_transfer.sp        DC transfer ``vout = VSAT tanh(A0 vx / VSAT)``, fitted where the gain is above 0.4 A0
CM_SHIFT_PER_V                         tb/blocks/core_transfer.sp        output common-mode shift over the square of the differential output
TAU_TRANSFER1_NS, DELAY_TRANSFER1_NS   tb/blocks/core_settle.sp, core A  core 1 while K4 transfers, beta about 0.46, loaded by K5
TAU_HOLD1_NS, DELAY_HOLD1_NS           tb/blocks/core_settle.sp, core B  core 1 in phase 1, beta about 0.70
TAU_TRANSFER2_NS, DELAY_TRANSFER2_NS   tb/blocks/core_settle.sp, core C  core 2 while K5 transfers, beta about 0.56, loaded by K6 and the next stage
SLEW_V_PER_NS                          tb/blocks/core_settle.sp, core A  20 % to 60 % slope of a 0.6 V differential step
CM_TAU_NS                              tb/blocks/core_settle.sp, core B  tail of the common mode after 10 uA into each output
GAP_NS, ON_DELAY_NS                    gaps bench, CI run of 29cf0ad     non-overlap gap and the rest of the lost settling time
=====================================  ================================  ================================================

The settling fits take the envelope of the error from 10 % down to 0.2 % of a
20 mV step, so a negative delay means a fast start and a slower tail. That tail
comes from the gain-boosted cascodes, and it is why core 1 in phase 1 settles
more slowly than its feedback factor alone would suggest.

Results
-------

The figures below are from the model bench at commit d990b7c
(``signoff sim signoff/suitebiquad.toml model --corner C --samples 0 -j 1``,
extracted core). The transistor figures are from the same bench, which runs the
response bench's circuit at typical.

==================================  =======  =======  =======
Figure                              typ      slow     fast
==================================  =======  =======  =======
A0 (dB)                             67.1     65.2     68.3
VSAT (V, differential)              0.734    0.776    0.550
tau, core 1 transfer (ns)           1.63     1.80     1.48
tau, core 1 phase 1 (ns)            2.43     2.60     2.37
tau, core 2 transfer (ns)           1.70     1.75     1.73
slew (V/us, differential)           125      98       162
common-mode tail (ns)               1.06     1.89     2.43
model f0 at 32 MHz (MHz)            4.0356   4.0326   4.0363
model Q at 32 MHz                   4.981    4.996    4.981
model f0 at 40 MHz (MHz)            5.0408   5.0251   5.0441
f0 at 40 MHz against fclk/8 (%)     0.82     0.50     0.88
transistor f0 (MHz)                 4.0304   not run  not run
model against transistors (%)       0.13     not run  not run
==================================  =======  =======  =======

The model's f0 sits about 0.9 % above one eighth of the clock at every corner
because the capacitor ratios are predistorted by 1.0 %. Against the response
bench of the CI run of 29cf0ad it is 0.8 % above the transistor filter at slow
(3.999 MHz) and 0.06 % above it at fast (4.034 MHz). The model has no switch
resistance, charge injection or parasitics beyond CP, and no mismatch, which is
the likely part of the difference at slow, where the switches are slowest. The
model bench itself does not run the transistors at slow or fast.

The project holds the model's f0 and Q within the specification's windows and,
more tightly, within the error budget's share of the errors that the model
carries (finite gain, settling, slew, common-mode settling and quantisation):
0.82 % of the predistorted 4.040 MHz and 3.58 % of Q.

Halved tail mirror
------------------

The planted fault tests/faults/halved_tail_mirror.patch halves the tail device
of the OTA. The model bench on a patched copy, with the core drawn and
extracted again, gave the figures below (commit d990b7c with the patch).

==================================  =======  =======  =======
Figure                              typ      slow     fast
==================================  =======  =======  =======
tau, core 1 transfer (ns)           2.58     2.66     2.45
slew (V/us, differential)           63       50       80
model f0 at 32 MHz (MHz)            4.0222   3.9978   4.0294
model Q at 32 MHz                   5.090    5.315    5.029
==================================  =======  =======  =======

At slow both budget rows fail (f0 below 4.007 MHz and Q above 5.179), while
the specification's own windows still hold. At typical the transistor filter
draws 1.93 mA, outside its alive window, so the bench gives no comparison there.

Sweeps
------

``make sweep-clock`` and ``make sweep-twotone`` run the model bench at the
three corners for their parameters and then the model alone. Their tables and
plots are in doc/runs/ (sweep_clock.rst, sweep_twotone.rst), each with the
commit that made it.
