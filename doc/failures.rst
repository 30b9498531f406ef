Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. The
runs named are block benches on the schematic unless stated.

Plain folded cascode at 42 dB
-----------------------------

The first OTA had plain NMOS cascodes and reached only 42 dB of DC gain. The
kit's short NMOS devices have an intrinsic gain of only 15 to 25 at 0.2 to
0.3 V of drain voltage, so two stacked devices cannot reach 60 dB. Each NMOS
cascode gate is now driven by a booster (a PMOS follower into a cascoded NMOS
common-source stage), which gives 64.5 to 68.7 dB over the output swing at the
three corners.

Wide PMOS fingers lose current
------------------------------

A 40 um PMOS finger carried about a twelfth of the current per micron of a
10 um finger at the same bias (tt, VSG 0.5 V, L = 1 um) in the kit's model.
Every device in the OTA and CMFB now uses fingers of 5 um or less, and the
gm/ID tables are made at W = 5 um, so that the tables describe the devices
that are drawn.

CMFB common-mode error
----------------------

The CMFB left the output common mode 20 to 36 mV away from VCMR, because the
CMC diode and the OTA's CMC sinks sat at different drain voltages. A replica
cascode now gives the diode the sinks' drain voltage.

CMFB phase margin at fast
-------------------------

The CMFB loop had about 52 degrees of phase margin at the fast corner. Two
100 fF cap_cmim from the outputs to CMC add a feed-forward path around the
sense pair and lift it to about 65 degrees.

Bootstrapped gate over 1.65 V
-----------------------------

A full VDD boost on a 0.7 V plate puts about 2 V on the switch gate at 1.32 V,
beyond the 1.65 V allowed across any two terminals (gate to bulk included). A
64 fF capacitor from the gate to VSS now divides the 296 fF boot capacitor's
charge, so the gate sits 0.90 to 0.96 V above the plate at fast (vmax_device_v
1.60 V) and 0.71 to 0.77 V above it at slow (ron_max_ohm 236 ohm).

Bootstrap well forward bias, still open
---------------------------------------

At each switch edge the boot capacitor's top plate dips 0.16 to 0.18 V below
VDDD for under 1 ns while it shares charge with the discharged gate, which
forward-biases the charger's source junction in the boot well. This is far
below conduction, but it breaks the rule that no junction is forward-biased.
An NMOS charger with a limited gate, or a well switch that follows the higher
of VDDD and the top plate, would remove it.

Start-up fault not dead at fast
-------------------------------

The first planted start-up fault (the start-up device's gate moved from its
sense node to the supply) still let the bias start from leakage at the fast
corner, so only the fast ramp's start time moved. The planted fault now moves
the pull-down's gate to vbn, which keeps the bias dead at typical and slow and
lets it come up late and wrong at fast.

References at the temperature crossings
---------------------------------------

VCMR and VCMI hold to 3 mV over the three named corners because the rhigh
temperature coefficient and its process spread cancel the PTAT current's
shift, but only when process and temperature move together. At ss and 70 C
VCMR is 87 mV high and at ff and 0 C 83 mV low (VCMI +42 and -36 mV). This
stays open until the stack gets a CTAT term.
