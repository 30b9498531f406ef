Start-up aid, attempt 1: switch on a VCMR sense node
====================================================

An NMOS switch (``xms6``) shorted the VCMR filter's resistor ``xrvf`` while the
filter started, so that VCMR rose with VCMO. Its gate came from a start-up node
of its own, ``st2``, which a weak PMOS pulled up and a long, narrow NMOS with
its gate on VCMR pulled down once VCMR was within 50 to 60 mV of its level.
Two small inverters squared up the slow fall of ``st2``:

.. code-block:: spice

   xms7 st2 VSS VDDA VDDA sg13_lv_pmos w=0.15u l=10u
   xms8 st2 VCMR VSS VSS sg13_lv_nmos w=0.3u l=8u
   xms9 st2n st2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
   xms10 st2n st2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
   xms11 st2d st2n VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
   xms12 st2d st2n VSS VSS sg13_lv_nmos w=0.3u l=0.5u
   xms6 VCMO st2d VCMR VSS sg13_lv_nmos w=2u l=0.13u

The circuit is that of commit 454e0ce. The bias cell's own start-up node
``st`` could not drive the switch, because it falls 40 to 80 ns after a 10 ns
ramp, long before VCMO is up.

Results
-------

The start-up bench gave 4.44, 5.94 and 3.16 us at typ, slow and fast, against
7.44, 9.06 and 5.97 us without the switch. The common-mode ripple rejection
fell to 46.13, 48.68 and 40.77 dB (ripple bench, 48.51, 46.28 and 42.49 dB
before). ``xms8`` has its gate on VCMR and its drain on ``st2``, which the PMOS
feeds from VDDA, so its gate-to-drain capacitance adds supply ripple to the
filtered node.

In the CI run of 13756bd the response bench stopped at fast with "timestep too
small" on vdda in mismatch sample 6. With 100 pF of supply decoupling it
stopped there again and also at fast and 70 C (``signoff sim ... response
--samples 6`` at 13756bd with the capacitors). The switch was taken out again
(commit 7e554f3).

A later look at the operating point of the same bias cell alone (a copy of the
biasstart deck with the supply held at VDD, schematic, nominal corners) found
``st2`` at 0.11, 0.16 and 0.21 V at slow, typ and fast, and the switch's gate
within 3 uV of VSS. The switch is therefore off from the first time point of
the response bench, which starts from its operating point, and the stop is not
explained by the switch's own state. The run that stopped was not repeated, so
the cause is not known. Note that the ripple bench has stopped the same way at
fast on other small changes (doc/failures.rst).
