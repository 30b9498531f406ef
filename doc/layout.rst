Core layout
===========

The core (OTA, CMFB and bias) is drawn by ``layout/core.py``, and ``make
layout`` writes it to ``build/layout/core.gds``. The script reads every device
and its size from ``ip/core.sp`` and the three block netlists it includes, so a
resize in ``ip/`` is drawn again on the next build. The transistors, resistors
and MIM capacitors are the kit's own PCells, made through KLayout's Python
(``$PYTHON_EXE``), and gdstk places and wires them. The script stops with an
error if a device of the netlists has no place in the floorplan, or if a
transistor's body is not on the tie of the row it is placed in.

.. image:: core_layout.png
   :width: 100%

Floorplan
---------

The devices sit in rows, and each row has its own tie ring: a p+ ring on VSS
around an NMOS or resistor row, and an n+ ring in a well of its own around a
PMOS row. Every source, drain and gate is brought up on a Metal2 stub to a
Metal3 track of its net in the channel above the row. Rows can share a band,
in which case their channels are stacked above the band in the same order, so
that a track never passes over another row's stubs. Metal4 columns on the left
join the tracks of a net across the channels. The fingers of a transistor are
joined by a poly bar above the Activ (gate), a Metal1 bar below it (source) and
a Metal2 bar across its middle (drain).

From the bottom up:

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Row
     - Tie
     - Contents
   * - bias_n
     - VSS
     - bias NMOS: beta multiplier, start-up, cascode biases, output sinks, VCMO
       and VCMI buffer NMOS
   * - bias_p
     - VDDA
     - bias PMOS: beta multiplier, output sources, reference stack, buffer PMOS
   * - res
     - VSS
     - all resistors (CMFB source resistors, rsil of the multiplier, gate line
       filters, VCMR filter, reference stack, buffer zeros), with a dummy
       segment at each end
   * - cmfb_n, cmfb_p
     - VSS, VDDA
     - CMFB sense and reference pairs with their mirrors (one band)
   * - ota_fp, ota_fn
     - SHIFTP, SHIFTN
     - the two booster followers, each in a well of its own on its output node
       (one band)
   * - ota_n
     - VSS
     - folding sinks, CMC sinks, NMOS cascodes, boosters, NMOS bias diodes
   * - ota_in
     - TAIL
     - the input pair, in a well tied to the tail as in the schematic
   * - ota_p
     - VDDA
     - tail source, PMOS loads and cascodes, booster loads, PMOS bias diodes

The OTA rows are at the top, close together and under the capacitors, which
keeps the output and folding nets short. In ota_n and ota_p the booster devices
come first, next to the columns, then the output cascodes, and the large
current sources last.

The MIM capacitors hang from a common top edge over the upper OTA rows. This
band is no wider than the widest row. It holds every capacitor on a spaced
net (see below) and, ahead of them, the biggest of the rest that fit. Since
commit aa989cf these are VCMO's 3.75 pF and ``xcbp`` over the left part of the
OTA, followed by the 6 pF VCMR filter, the 2.6 pF stack capacitor and the
capacitors of the two filtered bias lines. The two CMFB capacitors on OUTP and
OUTN close the band, which keeps the output tracks in its channel short. The
other bias capacitors, VCMI's 3.75 pF among them, are placed in shelves in the
free space right of the resistor row. Each
plate is taken up on Metal4 to the channel above the band: the top plate
through a TopMetal1 tab and a Metal5 patch, the bottom plate through a Metal5
tab. The Metal4 of a shelved capacitor runs up past the rows and under the
band, and the Metal4 runs of all plates are at least 1 um apart, centre to
centre.

When the VCMR filter capacitor was first added to the end of the band, the
band reached 416 um against 249 um for the widest row, and the cell grew to
161,059 um2 (sign-off run at commit 98f0e3f). The shelves brought it back to
104,220 um2 (commit a9675a9), and moving the CMFB capacitors from the far end
of the band cut the outputs' wiring from 79 and 86 fF to 71 and 75 fF.

The signal nets (INP, INN, OUTP, OUTN and the two folding nodes) and the
booster nets (SHIFTP, SHIFTN, GATEP and GATEN) keep an empty track on each
side in every channel and an empty column on each side, because the coupling
between the two halves of the OTA counts twice in the differential load. The
coupling between the two outputs was 80.8 fF without the spacing (commit
c445c07) and is 9.5 fF now (commit e5e024d). Before the booster nets were
spaced (commit a9675a9), SHIFTP and SHIFTN carried 48.7 and 52.8 fF, of which
15.7 fF was between the two, and GATEP and GATEN 38.7 and 37.2 fF. Spacing
them gave 33.4 and 35.1 fF on the SHIFT nets with 4.5 fF between them and 24.9
and 26.2 fF on the GATE nets (commit ccb1288), for 7 % more area.

The N half was still the heavier one, because in every row its device stood
right of the P device and its tracks ran farther from the columns. The N
device now comes first in xmg, xml and xm7. At commit e5e024d this gives
36.2 fF on both SHIFT nets, 29.3 and 29.2 fF on GATEP and GATEN, 82.3 and
83.1 fF on OUTP and OUTN, and 83.1 and 84.8 fF on FOLDP and FOLDN. The order
that evens the halves changes when the OTA is resized, and evening them cost
0.3 deg of extracted margin at typical (79.3 deg at commit 39d7ce9). Every
figure here is summed from the capacitors of ``build/extracted/core.spice``.

Supply coupling
---------------

The output common mode follows VCMR, and the PMOS bias lines must follow VDDA,
so the wiring between these nets and the rest sets much of the core's supply
rejection (doc/supply_rejection.rst). With the columns and the capacitor
channel's tracks in name order (commit ae8663d), the extracted
core rejected 33.2 dB of ripple at 1 MHz on its output common mode at typical
(corepsrr), against 46.7 dB with every wiring capacitor deleted from the same
netlist and 44.0 dB on the schematic. A first-order sensitivity of the output
common mode to each wiring capacitor (its current with the supply rippled,
times the transfer from that pair of nodes to the output) found three
couplings ahead of the rest:

.. list-table::
   :header-rows: 1

   * - Coupling
     - Capacitance
     - Share of the output's ripple
   * - xbias.vbnf to xbias.vbp
     - 28.8 fF
     - 0.33
   * - VDDA to VCMR
     - 28.0 fF
     - 0.28
   * - VCMR to xcmfb.REF
     - 20.0 fF
     - 0.18

Two of them come from name order, in which VCMR's column and capacitor track
ran beside VDDA's, and the PMOS line vbp beside the filtered NMOS line vbnf.
Moving only these two nets apart let the filtered PMOS line vbpf run beside
the VCMI reference (39 fF), and every femtofarad from vbpf to a quiet net takes
some of the ripple off the PMOS gates. The columns and the capacitor channel
now end with vbp, vbpf and VDDA in that order, so vbpf has only neighbours that
ride on VDDA, VCMR sits between VCMI and VCMO, and VCMR, vbnf and vbpf are
spaced. The two VDDA-referred MIM capacitors (xcbp, xcfp) have their bottom
plates on VDDA. The cell grew from 133,317 to 140,491 um2.

.. list-table::
   :header-rows: 1

   * - Output common-mode rejection
     - typ_1p20V_27C
     - slow_1p08V_0C
     - fast_1p32V_70C
   * - corepsrr, name order (ae8663d)
     - 33.2 dB
     - 35.9 dB
     - 30.3 dB
   * - corepsrr, grouped (bee9fb8)
     - 39.6 dB
     - 44.1 dB
     - 34.7 dB
   * - corepsrr, grouped, plates on VDDA (05828f2)
     - 40.1 dB
     - 45.8 dB
     - 35.1 dB
   * - ripple psrr_cm_db, name order (CI run of 337015f)
     - 33.9 dB
     - 38.8 dB
     - 30.8 dB
   * - ripple psrr_cm_db, grouped, plates on VDDA (05828f2)
     - 41.8 dB
     - 45.8 dB
     - 35.7 dB
   * - corepsrr, 6 pF rppd VCMR filter, 1.9 pF xcfp (20079ff)
     - 45.3 dB
     - 52.7 dB
     - 40.5 dB
   * - ripple psrr_cm_db, 6 pF rppd VCMR filter, 1.9 pF xcfp (20079ff)
     - 46.7 dB
     - 47.0 dB
     - 41.2 dB
   * - corepsrr, the same with the stack top spaced (aa989cf)
     - 47.5 dB
     - 57.1 dB
     - 41.8 dB
   * - ripple psrr_cm_db, the same with the stack top spaced (aa989cf)
     - 48.5 dB
     - 46.3 dB
     - 42.5 dB

The corepsrr figures are the deck that ``signoff sim`` wrote for that bench,
run by ngspice on each commit's extracted netlist, and the ripple figures are
from ``signoff sim signoff/suitebiquad.toml ripple --samples 0``. A free track
and column beside every reference and bias gate as well gave 41.0, 46.1 and
35.9 dB in corepsrr (a6419df), for 158,333 um2. At 05828f2 the largest terms left
are VCMR's 15.9 fF to the CMFB's reference diode (xcmfb.REF, 0.16 of the
output's ripple), the stack top's 45.7 fF to the VCMO buffer's node vox (0.12)
and vbpf's 24.3 fF to VSS over its column and tracks (0.11), which the order of
the tracks cannot remove. The stack top now keeps a free track and column
on each side (aa989cf), which cuts its coupling to ``vox`` and ``voy`` from
45.7 and 20.6 fF to 21.9 and 7.3 fF for 2 % more area. The ripple bench is sensitive to small changes of the
netlist at fast. The grouped order without the spacing on vbnf (aebabeb)
stopped there with "timestep too small" at 1.23 us, where the bench has
stopped before (doc/solver.rst).

Matching
--------

A matched group is written in the floorplan as its devices with a unit count.
Each device is split into that many units by fingers, and by finger width only
where it has fewer fingers than units. Where the fingers do not divide evenly,
the last units take one more each, so that every finger keeps the schematic's
width. The units are mirrored about the group's centre, and a dummy of the
same size stands at each end with its gate, source and drain on the row's tie,
so LVS drops it. LVS merges the parallel units back into the schematic's
devices.

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - Group
     - Order in the row (D is a dummy)
   * - input pair xm1, xm2
     - D xm1 xm2 xm2 xm1 D, 15 fingers a unit
   * - folding sinks xm3p, xm3n
     - D xm3p xm3n xm3n xm3p D, 10 and 11 fingers
   * - CMC sinks xm4p, xm4n
     - D xm4p xm4n xm4n xm4p D, 9 and 10 fingers
   * - CMFB sense and reference pairs
     - D xms1 xms2 xmr1 xmr2 xmr2 xmr1 xms2 xms1 D
   * - CMFB PMOS diodes and mirrors
     - D xmpa xmpr xmpas xmprs xmprs xmpas xmpr xmpa D
   * - CMFB reference mirror xmnr, xmnrs
     - D xmnr xmnrs xmnrs xmnr D
   * - bias output mirrors and their cascodes
     - D xmn1 xmn2 xmn2 xmn1 D, and the same for xmn1c, xmp1, xmp1c
   * - VCMO buffer pair, VCMI buffer pair
     - D xmoa xmob xmob xmoa D, D xmia xmib xmib xmia D
   * - buffer mirror loads
     - side by side between dummies (the loads are single 8 um2 devices)
   * - resistor row
     - D xrs1 xrr1 xrr2 xrs2 ... xroz xriz D, each D one segment of its
       neighbour with both ends on VSS

Resistors
---------

The rsil PCell has no bends, and the kit's LVS deck counts a bent rppd or
rhigh at least one width longer than drawn, so every resistor is a column of
straight segments of at most 80 um, joined end to end on Metal1. Each added
segment brings two contact heads, which the kit's models count as extra body
length (1.34 um for rsil, 0.27 um for rppd and 0.11 um for rhigh at typical),
so the segments are shortened by that amount. LVS compares the summed length
to 1 %, so the correction stops at 0.9 %. Only xrs (rsil, 1945 um in 24
segments) reaches that cap. Its resistance in the kit's model is 0.68 % above
the single device at res_typ, 0.94 % at res_bcs and 0.48 % at res_wcs (an
ngspice operating point of the 24 segments against one device). The CMFB
source resistors are placed xrs1 xrr1 xrr2 xrs2, so the sense pair's resistors
and the reference pair's share a centroid.

Ports
-----

Every port is labelled in the top cell on a Metal3 stub (30/2) just left of
its Metal4 column.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - INP, INN
     - OTA inputs (summing nodes)
   * - OUTP, OUTN
     - OTA outputs
   * - VCMO, VCMI
     - buffered output and input common-mode references
   * - VDDA, VSS
     - analog supply and ground, VSS also the substrate
   * - AP, AN (core_split only)
     - OTA outputs, cut from the CMFB
   * - BP, BN (core_split only)
     - CMFB sense gates and feedforward capacitors, cut from the OTA

Results
-------

``signoff run signoff/core.toml`` at commit 05828f2 passed (SIGNOFF PASS
core). DRC found no error in the kit's KLayout deck, and LVS matched 111
devices and 8 ports. The cell is 140,491 um2 and carries 3,875 fF of extracted
wiring capacitance. In the CI run of 9503e2d the configuration also checks the
split variant (DRC and LVS, 142,340 um2), and passed again with the same
figures.

With the 6 pF VCMR filter, its resistor in rppd (eight segments), the 1.9 pF
``xcfp`` and the start-up switch ``xms5`` (commit 20079ff) the configuration
passed again (``signoff run signoff/core.toml -j 2``), with 141,286 um2 for
the cell and 143,151 um2 for the split variant. With the stack top spaced as
well (commit aa989cf) it passed at 144,165 and 146,058 um2, with 3,923 and
3,942 fF of wiring, and the coreloop margins are 79.0, 79.9 and 77.8 deg at
typ, slow and fast, within 0.1 deg of the figures below.

The VCMR filter's start-up switch with its timed release adds five devices
(doc/attempts/startup_aid_2.rst). They are placed after every existing device
of their rows, their nets take the last columns, and their capacitor is the
last one placed, so no existing track moves. In the CI run of 495b190 the
configuration passed with 146,530 and 148,715 um2, 4,230 and 4,250 fF of
wiring, and 117 devices matched in each cell. The coreloop margins of the
extracted core are 78.96, 79.94 and 77.84 deg at typ, slow and fast.

The coreloop bench drives one core at the lower phase's feedback factor (0.46)
with the filter's capacitors of phase 2 from ``ip/swcap.sp`` and reads the
differential loop with a Tian probe at the core's outputs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, schematic
     - Phase margin, extracted
     - Crossing, schematic
     - Crossing, extracted
   * - typ_1p20V_27C
     - 84.1 deg
     - 79.0 deg
     - 87.2 MHz
     - 86.3 MHz
   * - slow_1p08V_0C
     - 84.6 deg
     - 80.0 deg
     - 78.7 MHz
     - 77.8 MHz
   * - fast_1p32V_70C
     - 83.6 deg
     - 77.9 deg
     - 97.1 MHz
     - 96.1 MHz

The schematic figures are from ``signoff sim signoff/core.toml coreloop
--schematic`` at commit e5e024d, the extracted ones from the sign-off run at
the same commit. The sign-off run at 05828f2, with the grouped bias lines,
gives 79.0, 80.0 and 77.9 deg extracted, within 0.1 deg of these. The limit
is 55 deg. The extracted loop crosses 1.0 to 1.2 %
lower than the schematic and loses 4.6 to 5.8 deg of margin to the wiring,
which is now 82 and 83 fF on the outputs, 83 and 85 fF on the folding nodes,
36 fF on SHIFTP and SHIFTN, 29 fF on GATEP and GATEN, and 8 fF on each BOOST
node.

The booster nodes were the costly ones. With the booster devices at the far
end of the OTA rows (commit 7425fe5) their nets carried about 100 fF each, and
the loop crossed at 59.4 MHz at typical. Deleting every wiring capacitor from
that extracted netlist gave 69.5 MHz again, deleting only those on the GATE,
SHIFT and BOOST nets 68.3 MHz, and deleting those on the outputs 61.1 MHz.
The booster devices were then moved next to the columns.

Split core for the loop bench
-----------------------------

The loop bench probes core 1 between each OTA output and the CMFB's sense
gate, a net inside the core, so it needs a core whose outputs are cut there.
``layout/core.py`` draws this variant as ``core_split`` in
``build/layout/core_split.gds``, from ``ip/core_split.sp`` and with the same
rows, devices, tracks and columns as ``core``. On the OTA side (AP, AN) are
the drains of xm5 and xm7, and on the CMFB side (BP, BN) the gates of xms1 and
xms2 and the bottom plates of the feedforward capacitors xcfp and xcfn. The
CMFB side keeps the output's column and port label, and the OTA's tracks in
the ota_n and ota_p channels lose their Via3 to it and run on to a column of
their own left of all the others, where AP and AN are labelled. Nothing else
moves, and ``tests/test_layout.py`` checks that the two cells differ only on
Metal3, Via3 and Metal4 and in these two columns.

``make extracted`` extracts both cells and merges their fingers. The
variant's ten ports are INP, INN, AP, AN, BP, BN, VCMO, VCMI, VDDA and VSS.
At commit 05828f2 it carries 3,894 fF of wiring against the core's 3,875 fF.
AP and BP carry 44.5 and 51.6 fF where OUTP carries 82.5 fF, and the 19 fF more
is the new columns and the tracks that reach them.

The loop bench's figures with the split core extracted, against the CI run of
337015f, whose core 1 was built from the schematics:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_27C
     - slow_1p08V_0C
     - fast_1p32V_70C
   * - pm_diff_deg, schematic core 1
     - 99.7 deg
     - 114.7 deg
     - 95.6 deg
   * - pm_diff_deg, extracted core 1
     - 96.9 deg
     - 111.9 deg
     - 92.4 deg
   * - pm_cm_deg, schematic core 1
     - 75.7 deg
     - 75.5 deg
     - 76.1 deg
   * - pm_cm_deg, extracted core 1
     - 69.0 deg
     - 69.6 deg
     - 69.0 deg
   * - pm_diff_beta070_deg, schematic core 1
     - 67.6 deg
     - 70.1 deg
     - 65.1 deg
   * - pm_diff_beta070_deg, extracted core 1
     - 58.8 deg
     - 60.7 deg
     - 56.9 deg

The extracted figures are from ``signoff sim signoff/suitebiquad.toml loop
--samples 0`` at commit 05828f2, and at ae8663d, in name order, they were
within 0.5 deg of these. The limits are 55 deg on pm_diff_deg and 60 deg on
pm_cm_deg. The CMFB loop loses 5.8 to 7.1 deg at every corner, and its
crossing in phase 1 falls from 278 to 232 MHz at typical. The differential
loop of the holding phase (feedback factor 0.70, no row of its own) loses 8.2
to 9.5 deg and keeps 1.9 deg above 55 deg at fast.

Latch-up and wide-line spacing
------------------------------

``layout/rules.py`` measures two groups of the kit's rules on a GDS: LU.b
(every part of N+ Activ outside an NWell within 20 um of a contacted substrate
tie) and the spacing beside wide lines (M1.e, M1.f, Mn.e and Mn.f on Metal2 to
Metal5, and TM2.bR). On ``build/layout/core.gds`` at commit e5e024d it reports
no violation. The farthest N+ Activ is 7.1 um from a tie, because every NMOS
row is inside its own ring. With the planted fault below it reports nine
violations of M2.e, one beside each tie ring's strap. The script does not
measure LU.a (P+ Activ in an NWell and the well's tie).

Planted fault
-------------

``tests/faults/layout_wide_metal2_spacing.patch`` adds a 1.6 um Metal2 strap
along the left side of every tie ring, the kind of strap that lowers a tie's
resistance. It leaves 0.2 um to the first stub of the row, and DRC
catches it (M2.b and M2.e). The ``[[fault]]`` entry in ``signoff/core.toml``
rebuilds the layout with ``make layout`` and expects drc to fail.
