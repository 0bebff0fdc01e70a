========================================
nasbiquad OTA transconductance and DAC
========================================

1 OTA design
============

The OTA (``nasbiquad_ota``) is a bulk-driven PMOS pair in weak inversion.
Its gates are tied to VSS and the inputs drive the n-wells, while the sources
share TAIL, where the DAC sources the tail current. Each drain feeds an NMOS
series-parallel mirror with N = 7, so Gm = gmb/N². The INN side is mirrored
to OUT by a PMOS mirror, and the INP side sinks at OUT directly, which makes
INP the non-inverting input. Both mirror outputs are self-cascoded by a wide
device on top of the string, which raises the output resistance to about
230 GOhm.

The ports are listed below in subcircuit order.

==== =========================================================
Port Function
==== =========================================================
VDD  supply
VSS  ground, gates of the input pair
INP  non-inverting input (n-wells of XP1 and XP2)
INN  inverting input (n-wells of XP3 and XP4)
OUT  current output
TAIL pair sources, fed by one DAC bank
==== =========================================================

The devices and their sizes are given in the following table. Every unit is
its own instance.

============== ===== ========== ========= ====================================
Devices        Type  W / L (um) Instances Purpose
============== ===== ========== ========= ====================================
XP1 to XP4     pfet  90 / 2     4         input quad, one n-well each
XNA, XNC 1-7   nfet  4 / 10     2 x 7     parallel mirror inputs
XNB, XND 1-7   nfet  4 / 10     2 x 7     series mirror outputs
XNB0, XND0     nfet  16 / 4     2         self-cascode on each string
XPA1-2, XPB1-2 pfet  6 / 20     2 x 2     output mirror, series pairs
XPA3, XPB3     pfet  12 / 2     2         self-cascode of the output mirror
============== ===== ========== ========= ====================================

The cell is drawn (see the OTA layout note), and every bench simulates its
C-only extraction. Each input carries the area capacitance of its two drawn
n-wells, 112.6 fF on INP and 110.1 fF on INN, in place of the 2 x 115 fF
that the schematic estimated before the layout existed. Magic gives a well
no edge term, so about 56 fF per input (0.4 % of C1) is left out. The well
leakage to the substrate is below 1 pA at 70 C and is not modelled.

The small-signal figures at tt, 1.8 V and 27 C with a 145 nA tail are
listed below. They come from the schematic with estimated loads, as run
before the layout existed, except the tail needed, which is the extracted
cell's.

=================================== ===========
Figure                              Value
=================================== ===========
Gm                                  9.9 nS
Output resistance                   225 GOhm
DC gain (Gm x Rout, 160 nA tail)    2430
Input capacitance, INP or INN       0.91 pF
Output capacitance                  18 fF
Pair source voltage                 0.797 V
Supply current besides the tail     3.5 nA
Chord Gm loss over +-50 mV          0.58 %
Gm sigma, 20 mismatch seeds         0.46 %
Input offset sigma, 20 seeds        2.4 mV
=================================== ===========

The input capacitance was 0.23 pF of estimated well and 0.68 pF of channel
and junction, and it moved by less than 3 % between ss_cold and ff_hot. The
drawn wells give 0.11 pF in place of the 0.23 pF.

2 Gm against tail current
=========================

The testbench ``ota_gm`` feeds TAIL from an ideal current source swept from
60 to 320 nA in 10 nA steps, holds OUT at 0.9 V and reads the output current
over a differential input of -50 to +50 mV around 0.9 V. Gm is taken over
+-5 mV. The tail needed for the target is interpolated, where the target is
2π x 150 Hz x 10.5 pF = 9.896 nS (``gm_target_ns``). The netlist is the
extracted OTA at every corner, except the ff, 1.62 V, 70 C row, which was run
on the schematic with estimated loads before the layout existed.

The Gm in nS at each tail current, the tail needed and the pair source
voltage at that tail are listed below.

==================== ====== ====== ====== ====== ====== ====== ========= =======
Corner               80 nA  120 nA 160 nA 200 nA 240 nA 280 nA Need (nA) Vs (mV)
==================== ====== ====== ====== ====== ====== ====== ========= =======
tt, 1.8 V, 27 C      5.82   8.36   10.77  13.07  15.29  17.45  145.3     795
ss_cold, 1.62 V, 0 C 5.81   8.35   10.78  13.14  15.43  17.67  145.3     851
ff_hot, 1.98 V, 70 C 5.71   8.25   10.66  12.95  15.15  17.27  147.1     715
ff, 1.62 V, 70 C     5.73   8.27   10.69  12.98  15.19  17.32  146.7     718
==================== ====== ====== ====== ====== ====== ====== ========= =======

The table was made by these commands::

    signoff sim signoff/nasbiquad.toml ota_gm --corner tt,ss_cold,ff_hot -j 3
    signoff sim signoff/nasbiquad.toml ota_gm --corner ff_hot --at vdd=1.62 -j 1 --out build/work_otadac/ota_gm_x

The testbench has no passive devices, so the ss crossing with passives low
is the ss_cold row. Gm barely moves with temperature in the PDK's models,
because the body coefficient gmb·UT/Id of the 90 / 2 um pair rises from 0.138
at 0 C to 0.164 at 70 C and cancels UT. The sources stay 47 mV below the
wells at ss_cold, and still 22 mV below them at a 280 nA tail.

The body coefficient of the long pfet_01v8 devices is 0.11 to 0.15 in these
models, not 0.2, so the tail needed at tt is 145 nA rather than 120 nA.

3 DAC unit
==========

The DAC gives (24 + code) units per bank. The unit is chosen so that the tt
need lands near code 12, so Iu = 144.8 nA / 36 = 4.0 nA. The reference diode
is five devices of 4.4 / 20 um against 4 / 20 um units. The extra width takes
up the 1 GOhm leg of the bias source and the drain-voltage difference between
the diode and the units.

The need at each corner is scaled by the corner's effective replica
capacitance, because the sweep holds 10.5 pF. The factors are 1.124 with the
MIM high (0.676 pF a unit) and 0.869 with it low (0.519 pF a unit), taking 17
units and 0.3 pF of loads. Each corner uses its own Iu from ``dac_range``.
The code at which each corner lands is listed below.

=============================== ======== ========= ======== ===== =============== ================
Corner                          MIM      Need (nA) Iu (nA)  Code  Code 0 / need   Code 31 / need
=============================== ======== ========= ======== ===== =============== ================
tt                              nominal  144.8     4.00     12.2  0.66            1.52
ss_cold                         high     162.7     3.95     17.2  0.58            1.34
ff_hot                          low      127.5     4.07     7.4   0.77            1.75
ss, 0 C, passives low           low      125.8     3.95     7.9   0.75            1.73
ff, 70 C, 1.62 V, passives high high     164.9     3.99     17.3  0.58            1.33
=============================== ======== ========= ======== ===== =============== ================

Every corner and crossing lands between codes 7 and 18, so about 7 codes
(25 %) remain at each end for mismatch and loads.

4 DAC design and range
======================

The DAC (``nasbiquad_dac``) is generated by ``spice/gen_dac.py``. Each of the
three banks contains 24 always-on units and groups of 1, 2, 4, 8 and 16 units.
Every group drain has a PMOS switch (2 / 0.5 um) to the bank node, and each
bank node has an enable switch (4 / 0.5 um) to its TAIL. Banks 1 and 2 are
enabled by EN, and the replica bank by EN and CALEN. The switches sit in the
drains, so the bias line never moves when a bit or a bank changes, and the
reference diode stays biased in power-down. The inverters and the NAND gate
use 1 / 1 um devices to keep their leakage low at ff_hot.

The ports are listed below in subcircuit order.

====== ==========================================================
Port   Function
====== ==========================================================
VDD    supply
VSS    ground
IBIAS  reference diode, sunk by the 20 nA bench current
EN     enables TAIL1 and TAIL2 (full swing)
CALEN  enables TAILR together with EN
B0-B4  code, B4 is the MSB
TAIL1  OTA1 tail
TAIL2  OTA2 tail
TAILR  replica OTA tail
====== ==========================================================

The testbench ``dac_range`` sinks 20 nA with 1 GOhm in parallel from IBIAS
of each instance and holds every TAIL at 0.8 V. Its figures from the
schematic are listed below.

================================== ======= ======= ======= ===============
Figure                             tt      ss_cold ff_hot  ff, 70 C, 1.62 V
================================== ======= ======= ======= ===============
Tail at code 0 (nA)                96.06   94.73   97.57   95.74
Tail at code 12 (nA)               144.07  142.07  146.34  143.59
Tail at code 31 (nA)               220.07  217.01  223.54  219.34
Tails in power-down (pA)           3.0     2.5     4.5     3.4
Replica tail with CALEN low (pA)   1.0     0.8     1.5     1.1
Static current, EN high (nA)       20.9    20.6    21.2    20.8
Static current, EN low (nA)        20.9    20.6    21.2    20.8
Compliance at code 31 (V)          1.63    1.47    1.80    1.46
================================== ======= ======= ======= ===============

The table was made by these commands::

    signoff sim signoff/nasbiquad.toml dac_range --corner tt,ss_cold,ff_hot -j 2 --out build/work_otadac/dac_range
    signoff sim signoff/nasbiquad.toml dac_range --corner ff_hot --at vdd=1.62 -j 1 --out build/work_otadac/dac_range_x

The static current is the reference and its 1 GOhm leg. The power-down
leakage is at the level of the simulator's gmin. The compliance is the
highest TAIL voltage at which the code-31 current stays within 1 %. Bank
matching at the nominal corners is exact by symmetry, and over 20 mismatch
seeds at tt the TAIL2 and TAILR currents differ from TAIL1 by 0.26 % and
0.23 % sigma.

In a transient run at tt with EN rising and code 12 held, the tail into an
OTA overshoots to 185 nA and settles within 2 % of 144 nA in 0.34 ms. The
bank nodes fall from VDD to 1.03 V at the edge and pull the bias line down by
15 mV through the unit overlap capacitance.

5 What was run
==============

The ``ota_gm`` and ``dac_range`` testbenches were run at tt, ss_cold and
ff_hot and at ff, 70 C and 1.62 V. The mismatch figures come from 20 fixed
seeds (1 to 20) of the PDK's tt_mm models in ngspice directly, and the
capacitances and the wake-up transient from separate ngspice runs at tt. The
wake-up was run with Gear integration, because trapezoidal integration makes
the supply and tail currents ring by up to 30 % from one step to the next.
Those separate runs used scratch decks that are not committed, so CI does not
repeat them. The OTA's loop in the filter is measured by the pm bench, and the
DAC's wake-up in place by the wake bench, at every corner.

The OTA's .noise on its DAC bank is run by the model bench (the model note,
section 2). Not run: mismatch at the slow and fast corners.
