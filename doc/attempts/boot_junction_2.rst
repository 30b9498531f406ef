Boot charger junction, attempt 2: well switch driven from gate and gate_bar
===========================================================================

The well of ``xcharge`` and ``xconnect`` is tied to VDDD while the switch is off
and to the top plate while it is on, by two PMOS devices driven from the
switch's own gate and from the gate sense inverter's output:

.. code-block:: spice

   xcharge boot_top gate VDDD well sg13_lv_pmos w=4u l=0.13u
   xconnect gate PHIB boot_top well sg13_lv_pmos w=2u l=0.13u
   xwell_supply well gate VDDD well sg13_lv_pmos w=1u l=0.13u
   xwell_top well gate_bar boot_top well sg13_lv_pmos w=1u l=0.13u

``gate_bar`` falls while the top plate is still in its dip, about 0.13 V below
VDDD at slow, so ``xwell_top`` pulls the well below VDDD and the charger's
VDDD terminal is forward-biased into it.

Result: the first run of this repair gave 74 mV of forward bias and 236 to
252 ohm at slow. Run again on a copy of the cell at commit 398abc1 (switch
bench at slow, typ and fast, schematic, every junction of the copy read), it
gave 85, 86 and 93 mV, with 263, 102 and 64 ohm. Not kept.
