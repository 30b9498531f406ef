Boot charger junction, attempt 3: well switch with a delayed gate_bar
=====================================================================

Attempt 2 with ``xwell_top`` driven two inverters after ``gate_bar``, so that
the well leaves VDDD only once the top plate has come back above it:

.. code-block:: spice

   xcharge boot_top gate VDDD well sg13_lv_pmos w=4u l=0.13u
   xconnect gate PHIB boot_top well sg13_lv_pmos w=2u l=0.13u
   xwell_supply well gate VDDD well sg13_lv_pmos w=1u l=0.13u
   xwell_top well late_bar boot_top well sg13_lv_pmos w=1u l=0.13u
   xdp0a dly0 gate_bar VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
   xdn0a dly0 gate_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u
   xdp0b late_bar dly0 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
   xdn0b late_bar dly0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

Result, on a copy of the cell at commit 398abc1 (switch bench at slow, typ and
fast, schematic, every junction of the copy read): 64, 77 and 93 mV of forward
bias, with 263, 102 and 64 ohm. The worst junction is no longer the charger's
but the boot capacitor's bottom plate, which the charge sharing at turn-on
pushes 60 to 90 mV below VSS through the boot capacitor, as it does in the
unchanged cell. Four inverters in place of two gave 71 mV at slow. Not kept.

The delay that a well switch needs follows the top plate's dip, which moves
with process, supply and the plate voltage, and any switch that lags lets the
top plate rise past the well or the well follow the plate below VDDD. An NMOS
charger has no well, but it needs a gate near VDDD plus 0.6 V at slow, which is
1.68 V against the 1.65 V allowed across any two terminals. The bottom plate's
undershoot stays in every variant. The row is therefore left unmet with the
cell's own figure, 0.160 to 0.172 V of forward bias.
