Boot charger junction, attempt 1: cross-coupled well switch
===========================================================

The charger ``xcharge`` and the connect device ``xconnect`` of
``ip/swcap_bootsw.sp`` get a well of their own, which two cross-coupled PMOS
devices tie to the higher of VDDD and the boot capacitor's top plate:

.. code-block:: spice

   xcharge boot_top gate VDDD well sg13_lv_pmos w=4u l=0.13u
   xconnect gate PHIB boot_top well sg13_lv_pmos w=2u l=0.13u
   xwell_supply well boot_top VDDD well sg13_lv_pmos w=1u l=0.13u
   xwell_top well VDDD boot_top well sg13_lv_pmos w=1u l=0.13u

Each device of the pair conducts only once its source is a threshold above
the other side, so inside that band the well floats. When the top plate rises
at turn-on it passes the floating well before ``xwell_top`` turns on, and when
it dips the well follows it below VDDD.

Result: the first run of this repair gave 0.435 V of forward bias. Run again
on a copy of the cell at commit 398abc1 (switch bench at slow, typ and fast,
schematic, with the forward bias read on every junction of the copy, the new
well included), it gave 107, 105 and 149 mV, worst between VDDD and the well,
with 241, 97 and 62 ohm of on-resistance. Not kept.
