Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan. Each finding below came with a failing case, and
each has the fix that is now in the design and the bench or test that covers
it. The last column says what that bench showed on the schematic and which run
made the figure. A second reading of the plan added the three cases at the end.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - K6 switched around core 2 peaks at 3.66 MHz with Q 4.0 and -2.8 dB
     - blocks
     - K6 unswitched from the output into core 1, K4 non-delaying into core 1,
       K5 delaying into core 2
     - ``tests/test_caps.py`` rebuilds H(z) from ``ip/swcap.sp`` and shows the
       switched-K6 case missing; response bench at typical
     - test passes (4.0394 MHz against the predistorted 4.040 MHz, Q 4.996,
       -0.01 dB from the netlist); the
       switched case gives 3.66 MHz and Q 4.0; response at typical, see the
       datasheet
   * - 2
     - a 1 pF grid of 25 um2 units moves Q by 6.7 % and the gain by 0.7 dB
     - blocks
     - C_I of 17 units of 98.5 fF (1.674 pF), counts by grid search, K4 and K5
       differ, one non-unit plate
     - ``tests/test_caps.py``; ``python3 -m sizing.caps --check``
     - f0 -0.02 %, Q -0.08 %, gain -0.01 dB after quantisation, at the typ,
       wcs and bcs capacitor corners
   * - 3
     - 65 uA output branches slew at 42 to 106 V/us and a cascode cuts off
     - margin
     - output branches at 0.61 of the tail
     - ``tb/blocks/ota_slew.sp`` at every corner, row slew_cascode_current
     - least cascode current 40.5, 25.3 and 60.9 uA at typ, slow and fast
       (``signoff sim ... slew``); the sign-off run holds the row
   * - 4
     - VCMO as both the quiet reference and the plate supply droops by up to
       0.3 V
     - blocks
     - VCMR for the CMFB gates only, VCMO a buffer of VCMR, both VSS-referenced
     - tone bench, startup with the 10 us ramp, ripple at fast
     - VCMR ripple 0.22 to 0.24 mV for 10 mV (row vcmr_ripple); in the tone
       bench at typical VCMO dips 20 mV after each plate transfer and stands
       15 mV above its quiet value at the sample instant, so its buffer's
       recovery within a cycle stays open (doc/failures.rst)
   * - 5
     - a short CMFB sense device at slow is in weak inversion and dips the
       common mode by 120 mV
     - margin
     - sense pair 8/2.5 um with 7.8 kohm in each source, 0.15 V above the
       source drop at ss and 0 C; peak shift budgeted
     - ``tb/blocks/cmfb_shift.sp``, row cmfb_shift (60 mV); tone at slow; loop
       at every corner
     - 10.6, 12.6 and 9.6 mV at typ, slow and fast (``signoff sim ...
       cmshift``); THD at slow -68.6 dBc (``signoff sim ... tone``); CM phase
       margin 74.5, 74.3 and 72.2 degrees (``signoff sim ... loop``)
   * - 6
     - start-up read as 0 under uic, and a dead core still shows 36 dB of CM
       rejection
     - blocks
     - start_us from VDDA at 95 % to the last failure of the alive check; both
       records reach more than 10.3 us past the 95 % point, and one that ends
       dead gives that span as a lower bound, which misses the 10 us row
     - ``tests/test_measure.py`` (a record alive at t = 0, lost and regained);
       planted fault ``tests/faults/dead_startup.patch`` against startup and
       psrr_common_mode
     - measurement tests pass. The ripple entry fails at fast only (3.1 mA, not
       alive): the ripple bench starts from an operating point, which finds the
       live bias without the start-up device at typical and slow. In the CI
       run of bf2a6cb both entries were caught: with the fault every start-up
       record ended dead and gave a lower bound of 10.34 to 10.45 us at all
       three corners
   * - 7
     - summing nodes float with the clock held and reach 0.5 V after a uic ramp
     - blocks
     - reset ties the summing nodes to VCMI and shorts the outputs; the held
       benches start from reset; a bench resistor holds the .ac summing nodes
     - loop prints summing1_offset_mv (row summing_node_hold); cmstep and
       startup run the alive check
     - 4.0, 3.0 and 12.4 mV at typ, slow and fast (``signoff sim ... loop``,
       about 3 mV of it from the 1 Gohm DC-feedback bench resistors); the
       summing-node bench resistors are 10 Mohm because 85 pA of switch leakage
       moved the nodes 85 mV through 1 Gohm
   * - 8
     - a transmission gate has 0.04 V of overdrive at slow
     - blocks
     - bootstrapped minimum-length NMOS plate switches, boost divided to stay
       under 1.65 V
     - ``tb/blocks/switch_ron.sp``, rows switch_resistance and device_stress at
       every corner
     - 96, 236 and 61 ohm; 1.50, 1.41 and 1.59 V at typ, slow and fast
       (``signoff sim ... switch``)
   * - 9
     - core 1's beta of 0.46 and the slow logic leave 0.8 % settling error
     - margin
     - OTA sized for 175 MHz at beta 0.46 at slow, gaps taken at slow
     - loop (both betas), ``tb/blocks/clkgen_gaps.sp`` rows settling_window,
       response at slow
     - differential phase margin 100.5, 88.6 and 94.9 degrees; the OTA reaches
       about 143 MHz at slow, short of 175 MHz, and the filter centred 1.8 %
       low there, so the ratios are predistorted by +1.0 %: 4.021, 3.966 and
       4.032 MHz at typ, slow and fast (``signoff sim ... response``)
   * - 10
     - 1 pF misses the noise target and a held-clock .noise misses kT/C
     - margin (stretch row)
     - keep 1.8 mA and C_I near 1.7 pF, fold the sampled kT/C through the
       sampled transfer functions
     - ``tests/test_measure.py`` (1 pF known answer, 279 uV); noise bench at
       every corner
     - 220.9, 210.8 and 236.3 uV at typ, slow and fast, an estimate
       (``signoff sim ... noise``); the stretch row stays unmet

The known answer for finding 10 is 279 uV at C_I = 1 pF, where the review
quoted about 292 uV. Our figure counts 2 kT C of charge per cycle on each side
of K4 and K5, shaped by the transfer functions from each integrator's equation
to the output.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 22 22 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - S1
     - mismatch only at typical leaves the differential ripple rejection, f0
       and Q at slow and fast untested
     - margin
     - the ten fixed-seed samples of response and ripple also at slow and fast,
       as forty clocked runs
     - the project's rows centre_frequency_mismatch_corners,
       quality_factor_mismatch_corners and psrr_differential_mismatch_corners,
       run in CI since the benches' records were shortened (doc/solver.rst)
     - see the results table of the README
   * - S2
     - a 4 MHz tone at an eighth of the clock folds the fifth harmonic onto the
       third, where they can cancel
     - blocks
     - a tone on the sample grid whose harmonics fold into bins of their own
       (now 15 cycles in 118 clocks, 4.068 MHz, fitted together with the start-up ring)
     - tone bench; ``tests/test_measure.py`` shows opposite third and fifth
       adding in power
     - test passes; THD -81.2, -68.6 and -82.5 dBc at typ, slow and fast
       (``signoff sim ... tone``, schematic, after the CMFB's sense pair was
       degenerated so that the tone bench is alive)
   * - S3
     - reset shorts C_I, so the outputs carry the summing nodes to 0.5 V after
       release
     - blocks
     - reset shorts OUTP to OUTN and V1P to V1N and ties the summing nodes to
       VCMI, so the CMFB charges C_I to VCMO minus VCMI
     - cmstep and loop from reset (alive check, summing_node_hold)
     - CM settling 4.3, 4.8 and 3.8 ns at typ, slow and fast from reset with
       the clock held (``signoff sim ... cmstep``); summing nodes as in
       finding 7

Review of the first circuit
---------------------------

The first whole circuit was read and run again against its own benches before
the core was drawn. Each case below has its fix and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 22 22 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - C1
     - the sign-off took 5353 s for the rows and 1774 s for the faults, near
       the 120-minute limit of CI
     - process
     - KLU, shorter records with a fit of the sampled step response, one
       ripple run with the reset ring fitted out, merged unit devices, no dead
       clkgen drivers, the planted fault on the bias bench, and the extracted
       core's fingers merged
     - doc/solver.rst (figures before and after at three corners),
       doc/runtime.rst (CPU minutes of the CI run)
     - 26 min 54 s on 8 cores and 200 CPU-minutes of simulation in the CI run
       of 29cf0ad (203 and 206 in the two runs before it, doc/runtime.rst), so
       the 200 CPU-minute aim stands in signoff/pending
   * - C2
     - the loop bench held the on-switches' gates at VDDD, so K5 was nearly off
       at slow and the loop read 88 degrees at 200 MHz
     - blocks
     - each on-switch's top plate held at its running gate voltage
     - loop bench; settle bench at every corner
     - 103.4, 97.7 and 95.8 degrees at 78, 89 and 105 MHz at slow, typ and
       fast (loop bench, commit fa35d62); a lead doublet at 94 and 165 MHz
       leaves a 42 MHz closed-loop pole, which the settle bench shows
   * - C3
     - f0 at slow 3.953 MHz and 3.938 MHz at ss, 1.08 V, 70 C, inside the
       limit by 18 kHz before mismatch
     - margin
     - OTA currents raised by 1.29 and boosters doubled
     - response bench at every corner and the rows centre_frequency_slow_hot
       and centre_frequency_fast_cold
     - 3.993 and 3.985 MHz (response bench, commit 0fccf38); the CI figures
       are in the results table
   * - C4
     - the alive check passed a dead core and a filter held in reset, and its
       30 mV summing-node window refused a live sample
     - blocks
     - absolute VCMO and VCMI windows and a current floor per corner, RST low,
       both phases toggling, and a 70 mV summing-node window from the
       offset row (doc/error_budget.rst)
     - ``tests/test_measure.py`` (dead core, reset, stopped phases, current
       floor, known corner)
     - tests pass
   * - C5
     - three rows once met (mismatch f0, Q and differential rejection) stood
       in the pending list
     - process
     - the fit takes the state before the step, the ripple bench fits the
       reset ring out, the solver moved to KLU
     - the three locked rows and their slow and fast copies in CI
     - see the results table
   * - C6
     - start_us read a filter held in reset as started
     - blocks
     - start-up ends when VCMO, VCMI and the current are within 5 mV and 3 %
       of their final values with RST low and the phases running, with 5 us
       of started record after it
     - startup bench; ``tests/test_measure.py``
     - see the results table and signoff/pending
   * - C7
     - the planted fault's ripple entry failed only by a missing figure at fast
     - process
     - both entries on the bias bench: the dead start-up leaves 19.7 uA of
       bias supply current against at least 90 uA, and a start-up figure of
       20 us against 2 us
     - faults dead_startup_bias_current and dead_startup_bias_start
     - caught by the figure (``signoff sim ... biasstart`` with the patch)
   * - C8
     - THD was judged at whatever amplitude came out
     - blocks
     - the tone bench gives no THD outside 0.57 to 0.63 Vppd
     - ``tests/test_measure.py``
     - tests pass
   * - C9
     - the tests compared a phase margin with itself, stepped on the sample
       instants and fed start-up in one order
     - process
     - one pole (90 degrees) and two equal poles at crossover, a step a cycle
       late, and start-up ramps in both orders
     - ``tests/test_measure.py``
     - tests pass
   * - C10
     - summing_node_hold was set by the bench resistors
     - blocks
     - the held summing node against VCMI in a running filter with no bench
       resistor (settle bench)
     - row summing_node_hold
     - -5.29, -4.79 and -7.28 mV at slow, typ and fast (commit fa35d62)
   * - C11
     - ``make sim`` needed the CI's Python environment and ran ten mismatch
       samples
     - process
     - ``make sim`` and ``make test`` make build/venv themselves, and ``make
       sim`` runs the nominal response
     - a fresh clone in CI
     - see the CI run
   * - C12
     - the boot charger's junction is forward-biased at each edge
     - margin
     - three well-switch repairs tried and not kept (doc/failures.rst)
     - row boot_junction_reverse (switch bench), with its three attempts
     - -0.160 to -0.172 V, out of reach and pending
   * - C13
     - the common-mode rejection was VCMR's own ripple, 33.0, 35.6 and 31.7 dB
     - blocks
     - a VCMR filter fed from the buffered VCMO (now 0.33 Mohm of rppd and
       6 pF), ``xcfp`` doubled with a start-up switch across ``xrfp``, and in
       the drawn core the PMOS bias lines grouped beside VDDA with VCMR and the
       stack top spaced from them (doc/attempts/supply_rejection_1 to 3)
     - ripple bench, rows psrr_common_mode and psrr_common_mode_margin (the
       project's 40 dB); corepsrr and biasripple benches
     - 48.5, 46.3 and 42.5 dB at typ, slow and fast with both cores extracted
       (CI run of 7e554f3), against 40.9, 44.1 and 35.4 dB before (CI run of
       29cf0ad)
   * - C14
     - the settling window of clkgen, timed from the plate switches' boosted
       gates, was 8.9 ns at slow against 11 ns
     - blocks
     - delayed phases rise with their early phase; PHI1DB and PHI2DB from the
       hold NOR
     - gaps bench
     - 12.29 and 12.09 ns at slow (commit 7122699)
   * - C15
     - the loop bench built core 1 from the schematics, so its margins were not
       those of the drawn core
     - process
     - core 1 is the drawn core with its outputs cut between the OTA and the
       CMFB (core_split, from the same layout script), signed off for DRC and
       LVS beside the core
     - loop bench; ``tests/test_layout.py``; signoff/core.toml
     - 96.9, 111.9 and 92.4 deg differential and 69.0, 69.7 and 69.0 deg
       common-mode at typ, slow and fast (CI run of 9503e2d)
   * - C16
     - with the wider VCMR filter the filter starts 7.44, 9.06 and 5.97 us
       after the ramp, under 1 us inside the 10 us row at slow
     - margin
     - a switch across the VCMR filter's resistor, released by a ramp that the
       bias current charges, so nothing of it senses VCMR
       (doc/attempts/startup_aid_2.rst); an earlier switch on a VCMR sense
       node stopped the response bench at fast (startup_aid_1.rst)
     - startup bench, row startup; response at fast with ten mismatch samples
     - 4.78, 5.94 and 3.84 us at typ, slow and fast (CI run of 495b190, both
       cores extracted), so
       slow keeps 4.06 us of margin; common-mode ripple rejection 48.65,
       46.17 and 42.22 dB against 48.51, 46.28 and 42.49 dB before
   * - C17
     - the start-up bench stopped at fast with "timestep too small" on vdda at
       a clock edge once the VCMR filter was widened
     - process
     - 100 pF of decoupling on each supply at the filter's pins in the
       start-up bench
     - startup bench at the three corners
     - the same figures at typ and slow to 0.1 ns, and a figure at fast
       (doc/solver.rst)
   * - C18
     - the start-up, tone, response and block benches spent most of their
       time on records and solver work that fixed no figure, and the CI run
       of 7e554f3 took 30 min 19 s and 215 CPU minutes
     - process
     - the start-up run stops once its record holds the start and 3 us after
       it; the tone's THD is fitted on 62 samples from cycle 26; the step fit
       takes 12 samples; settle and cmstep run trapezoidal with a 0.5 ns
       step, the gap bench with a 100 ps step and the loop bench without gmin
       stepping
     - every bench before and after at the three corners (doc/solver.rst);
       CPU minutes in doc/runtime.rst
     - 23 min 8 s and 162 CPU minutes (CI run of 495b190); no figure moved by
       more than a tenth of its margin in the runs of doc/solver.rst
   * - C19
     - the ripple bench reads the common-mode rejection from one ripple
       period while the output common mode still decays through the record,
       and the reading moves by up to 0.7 dB with the record's first cycle
     - measurement
     - none kept: no drift term separates the decay from one period of the
       ripple, and two periods would cost about 30 CPU minutes in every CI run
     - 7.8 us ripple runs at the three corners (commit a78dc36, both cores
       extracted, doc/solver.rst)
     - longer windows read 48.3 to 48.5, 46.8 to 47.0 and 41.8 dB against the
       bench's 48.51, 46.28 and 42.49 dB, so fast keeps about 1.8 dB over the
       project's 40 dB row rather than 2.5 dB
   * - C20
     - the datasheet implied VCMR settled by the start-up figure
     - documentation
     - the datasheet says what the figure counts, and that VCMR lags
     - measure/startup.py bands read against it; startup bench, CI run of
       f1e5177, extracted
     - bands match; 4.78, 5.937, 3.843 us
