===========================
nasbiquad OTA layout
===========================

1 Floorplan
===========

The OTA (``nasbiquad_ota``) is drawn by one Magic Tcl script from the PDK's
device generators and is wired with painted boxes and vias. Every device has
its own guard ring. The cell is 73.2 um wide and 118.7 um tall, the bounding
box of the GDS that ``make layout`` writes.

.. image:: nasbiquad_ota.png
   :width: 50 %

The blocks of the cell are listed below.

================= ================================= ==========================================
Block             Place                             Devices
================= ================================= ==========================================
Input quad        right, lower half                 XP1 to XP4, 6 fingers of 15 / 2 um each
Parallel column   left edge, 16 units               XNA1-7 and XNC1-7 alternated, 2 dummies
Series column     beside it, 16 units               XND1-7 and XNB1-7 alternated, 2 dummies
String cascodes   on top of the series column       XND0, XNB0 (16 / 4 um)
Output mirror     right, upper half                 XPA1-3 and XPB1-3, pair by pair
================= ================================= ==========================================

The input quad is common-centroid. XP1 and XP2 (INP) sit on one diagonal and
XP3 and XP4 (INN) on the other. Each device has its own n-well inside an
n-tap ring, and the ring is the bulk input, so it is wired to INP or INN.
Sources are on even strips and drains on odd strips, and each row of the quad
carries a TAIL, a dp and a dn bar in metal2 that are joined in the channel
between the columns of the quad. The gates are on VSS.

The mirror units (4 / 10 um) are stacked in two columns. The parallel column
alternates INP and INN units, and so does the series column, starting with
the other side, so both sides see the same gradient. A dummy with gate,
source and drain on VSS closes each end of both columns. The series strings
are linked in metal2 on a track on each side of their column, the INP string
on the right and the INN string on the left, so they never cross. The
self-cascodes of both strings sit side by side on top of the series column.

The output mirror is two columns of three devices in one n-well on VDD, with
XPA1 beside XPB1, XPA2 beside XPB2 and XPA3 beside XPB3. The rings of all
NMOS devices are the one substrate tap net, VSS.

Metal1 is used inside the devices, between adjacent rings and for the VDD
and VSS rails. Metal2 carries the links and the quad's bars, metal3 the
vertical gate buses and input tracks, and metal4 the long straps for dp, dn,
pg and OUT.

The ports are labelled in the top cell, in the order of the subcircuit.

==== ======= ==============================================
Port Layer   Place
==== ======= ==============================================
VDD  metal1  rail along the top of the output mirror
VSS  metal1  rail along the bottom of both columns
INP  metal2  strap under the quad
INN  metal2  strap over the quad
OUT  metal4  strap from XNB0 to XPB3
TAIL metal3  middle channel of the quad, bottom end
==== ======= ==============================================

The schematic keeps every device size and connection. XP1 to XP4 are drawn
as six fingers of 15 um each, which stay in the same model bin as one
90 um device, and LVS merges the parallel fingers.

2 Checks
========

``make layout`` writes the GDS, and ``make layout-png`` the picture above.
The results of ``signoff run signoff/nasbiquad_ota.toml`` are listed below,
as the CI run of commit 4f8561e gave them.

==================================== ===============================================
Check                                Result
==================================== ===============================================
DRC, the PDK's KLayout deck          no violation
DRC, Magic's full rules              no violation
LVS, Magic and Netgen                40 devices and 6 ports match
Area (``nasbiquad_ota.area_um2``)    8689.1 um²
Wiring (``nasbiquad_ota.wiring_fF``) 865.5 fF
Tail needed (``ota_gm``)             145.3 nA tt, 145.3 nA ss_cold, 147.1 nA ff_hot
Planted fault                        caught by LVS
Verdict                              SIGNOFF PASS
==================================== ===============================================

LVS drops the four dummies as shorted devices. The planted fault runs the
ring of XP4 to the INP track, and LVS reports the body of one input device on
INP and the dp and dn nets unmatched.

3 Extracted loads
=================

The schematic no longer holds estimated well and wire capacitors, because
the extraction supplies them. Magic gives every n-well its capacitance to the
substrate and every wire its area, edge and coupling capacitance. The
extracted capacitance on each net, summed from the netlist written by
``signoff run signoff/nasbiquad_ota.toml``, is compared with the removed
estimates below.

====== ============== ============== ==============================================
Net    Extracted (fF) Estimate (fF)  Main part of the extracted load
====== ============== ============== ==============================================
INP    112.6          230            two n-wells, rings and tracks, 91.4 fF to VSS
INN    110.1          230            two n-wells, rings and tracks, 88.9 fF to VSS
dp     173.1          8              unit gate poly, metal3 buses, metal4 strap
dn     169.4          8              unit gate poly, metal3 buses, metal4 strap
pg     78.7           5              metal3 and metal4 from XND0, mirror gate poly
TAIL   74.8           10             quad bars and middle channel
OUT    23.3           1              metal3 and metal4 from XNB0 to XPB3
others 3.6 to 8.3     1 each         string links and mirror nodes
VDD    241.7          none           n-well of the output mirror
====== ============== ============== ==============================================

The estimate took each input well as 5 x 92 um with 115 fF. Magic's rules
give an n-well its area capacitance only (0.12 fF/um²), so each drawn well of
15.4 x 17.2 um adds 32 fF, and the rings and input tracks make up the rest.
Note that the edge part of the well diode is missing from the extracted
netlist. By the PDK's diode figures it is about 28 fF per well at 0.9 V of
reverse bias, or about 56 fF on each input, which is 0.4 % of C1 (14.4 pF).

The dp and dn nodes also carry the gates of 14 units and a cascode each
(624 um² of gate), and the phase margin below shows no loss from the added
load.

4 The filter with the drawn OTA
===============================

The filter's configuration names the GDS for ``nasbiquad_ota``, so every
bench of the filter simulates the C-extracted OTA, while the other blocks
remain schematics. The figures at tt are compared with the schematic below.

=============================== ========== ==========
Figure                          Schematic  Extracted
=============================== ========== ==========
Tail needed (``itail_need_na``) 144.8 nA   145.3 nA
Phase margin (``pm_deg``)       65.4 deg   66.2 deg
=============================== ========== ==========

The schematic figures come from runs with the estimated loads, made before
the layout existed (design failure note 1.1 and the first whole-circuit
sign-off run). The extracted ones were made by these commands::

    signoff sim signoff/nasbiquad.toml ota_gm --corner tt --out build/layout/gm_tt
    signoff sim signoff/nasbiquad.toml pm --corner tt --out build/layout/pm_tt

The tail needed rises by 0.5 nA, an eighth of a DAC unit (4.0 nA), which the
calibration takes up. The margin rises by 0.8 degrees. The extracted input
load is about half the estimate, while dp, dn and pg carry more.
