Calibration front end
=====================

1. Design
---------

The calibration front end turns the replica OTA's transconductance into a
voltage and compares it with a threshold from the same resistor string. It
contains three cells: the ladder (nasbiquad_ladder), the integrator
(nasbiquad_integrator) and the comparator (nasbiquad_comparator).

The ladder is a res_xhigh_po string from VREF to VSS with an NMOS enable
switch at the bottom. It gives VSTEP = 0.95 V, VCM = 0.90 V and
VTH = VCM - k(VSTEP - VCM). Only the ratio k = R(VTH..VCM)/R(VCM..VSTEP)
enters the calibration, so k is set by counts of one unit resistor, 12
against 15 (k = 0.800). The replica's output mirror lags each input swap, so
the replica integrates about 12 % less charge than Gm*T/Cr implies, and k
was trimmed from 0.933 to 0.800 in the top bench at tt.

The integrator holds Cr, 17 MIM units of 0.6 pF, between plate A (bottom
plates) and plate B (top plates, VC). During PH1 the replica sees
VP = VSTEP and VN = VCM and drives plate A while plate B sits on VCM. During
PH2 the inputs are swapped, plate A goes to VCM and the replica drives plate
B. After 16 + 16 cycles plate B floats and holds

    VC = VCM - Gm Vstep T / Cr,eff      (T = 32 cycles of 32.768 kHz)

The replica offset adds Gm Vos T1/Cr in PH1 and subtracts Gm Vos T2/Cr in
PH2, so it cancels for T1 = T2. RST puts both plates and VO on VCM. VO is
also held on VCM whenever neither phase runs, so the replica output never
rails between steps. Every switch is a transmission gate, and the gate
drives are made inside the cell from the 0/VDD phases.

The comparator is an NMOS-input StrongARM latch with inverters and a NOR SR
latch. OUT is 1 when INP (VC) is above INN (VTH) at the strobe and holds
until the next strobe. With CLK low the tail is off and every node is
precharged, so no static current flows.

The strobe kick is made common mode (design review finding D1). VTH carries
17 MIM units to VCM in the same orientation as Cr, reaching VCM through an
exact copy of the integrator gate that holds plate A at the strobe. Both
copies have their PMOS well on VSTEP, because the ladder has no VDD. The
string reaches the VTH capacitor through a 0.5 MOhm isolation resistor, so
the parasitic capacitance of the nearby string units does not take part in
the kick.

2. Ports
--------

The port order of each cell is given in the following table.

=====================  ======================================================
Cell                   Ports
=====================  ======================================================
nasbiquad_ladder       VSS VREF EN VCM VSTEP VTH
nasbiquad_integrator   VDD VSS VCM VSTEP RST PH1 PH2 VP VN VO VC
nasbiquad_comparator   VDD VSS INP INN CLK OUT
=====================  ======================================================

The integrator switches are closed in the states marked below.

==============  ======  ======  ======  ======
Switch          RST     PH1     PH2     idle
==============  ======  ======  ======  ======
VP to VSTEP             x
VP to VCM       x               x       x
VN to VSTEP                     x
VN to VCM       x       x               x
A to VO                 x
A to VCM        x               x       x
B to VO                         x
B to VCM        x       x
VO to VCM       x                       x
==============  ======  ======  ======  ======

3. Devices
----------

The main devices and the reason for each size are listed below.

=========================  =====================  ================================================
Device                     Size                   Reason
=========================  =====================  ================================================
Ladder unit resistor       xhigh_po 2.85 x 11.5   8.28 kOhm, 33 um2 for 0.8 % per unit
Ladder long resistors      xhigh_po 0.69 x 65.5   206.6 kOhm, three from VREF to VSTEP
                           xhigh_po 0.69 x 83.9   264.7 kOhm, eight from VTH to the switch
Isolation resistor         xhigh_po 0.35 x 67.8   0.5 MOhm between string and VTH capacitor
Enable switch              nfet 1 / 0.5           1.4 kOhm, taps move by under 1 mV
Tap capacitors             4 + 4 MIM units        VCM and VSTEP decoupling
VTH capacitor              17 MIM units           copy of Cr
Cr                         17 MIM units           10.2 pF
Plate A hold gate          nfet + pfet 2 / 0.15   kick path, copied in the ladder
Other switches             nfet + pfet 0.42/0.15  charge injection and leakage
Comparator input pair      nfet 20 / 6            120 um2, 0.43 mV sigma of Vt offset
Comparator tail            nfet 0.42 / 8          spreads the kick over 80 ns
Latch                      nfet, pfet 2 / 1       latch offset
=========================  =====================  ================================================

A MIM unit is sky130_fd_pr__cap_mim_m3_1 with w = l = 17.17, which the
model widens by 0.15 um to 17.32 um at 2 fF/um2, so 0.600 pF. The model has
no perimeter term and no bottom-plate parasitic, so 5 fF per unit to
substrate is added as an estimate on every bottom-plate node.

4. Taps
-------

The ladder runs at about 0.40 uA from VREF (0.48 uW) while EN is high and draws
nothing while EN is low. The operating point at tt is given below.

=============  ============
Node           tt
=============  ============
VSTEP          0.94869 V
VCM            0.89841 V
VTH            0.85820 V
k              0.80002
=============  ============

Every node of the string was read after the operating point (1.1996 V down
to 0.9 mV at the switch) and none was false. The taps settle from
discharged nodes within 10 us of EN. VTH moves by 10 uV between cycle 31 and
cycle 33.

When EN is low the string carries no current and every tap rises to VREF.
The integrator then holds VP and VN at 1.2 V, which is below VDD, so no
junction is forward biased. The replica is unbiased at that time.

5. Results
----------

Both testbenches start from discharged nodes, with VREF at 1.2 V through
1 kOhm and every engine signal through a sky130_fd_sc_hd__buf_1. The
figures come from the schematic and were made at tt with the following
commands.

::

    signoff sim signoff/nasbiquad.toml comparator_taps --corner tt -j 1
    signoff sim signoff/nasbiquad.toml integrator_step --corner tt -j 1

The comparator_taps testbench holds the integrator idle, drives VC to
VTH + 1 mV and VTH - 1 mV through 2 MOhm and strobes once for each sign.

=============  ============  ============
Figure         tt            Expected
=============  ============  ============
out_p1mv       1             1
out_m1mv       0             0
dvth_mv        92.4          equal to dvc_mv
dvc_mv         93.9
k_ratio        0.80002       0.800
vth_drift_uv   9.9
=============  ============  ============

The kick is about 0.3 pC on each input, measured as a 30 mV dip on 10.2 pF
to ground. Most of the dip is common mode, because VCM itself takes both
kicks. During the decision the difference between VC and VTH stays within
0.3 mV of its starting value.

The integrator_step testbench runs the engine timing (32 cycles of settling,
RST for 2, PH1 for 16, PH2 for 16) on the replica OTA with a 120 nA tail
from the testbench, and then repeats the run with a 5 mV source in series
with the replica's INP.

====================  ============
Figure                tt
====================  ============
vc_drop_mv            32.94
vc_ratio              0.6548
vc_drop_offset_mv     32.91
vc_offset_shift_mv    -0.027
====================  ============

The 5 mV offset moves VC by 27 uV, or 0.08 % of the drop. The residual
comes from the comparator gate on VC, which adds to Cr,eff in PH2 only.

6. Netlist
----------

The connections of the front end are summarised below.

::

    VREF --R(75 u)-- VSTEP --R(15 u)-- VCM --R(14 u)-- vths --R(256 u)-- EN switch -- VSS
                                                        |
                                                      0.5 MOhm
                                                        |
    VCM -- hold gate copy -- vtha ==17 MIM== VTH ------ comparator INN

    VCM -- hold gate -- plate A ==17 MIM== plate B (VC) -- comparator INP
                        |                   |
                       PH1                 PH2
                        +------ VO ---------+
                                |
                          replica OUT

7. Status
---------

Only the typical corner was run, with mismatch off. The corners, the
crossings and a mismatch run of either testbench were not run. The switch
leakage was not measured, and neither was the comparator offset. The
0.43 mV figure is the pair's threshold mismatch alone.

The comparator decision at 1 mV is close to its limit. After the latch
starts to move, the side that wins draws more gate charge from its input,
which moves that input by several millivolts against the decision. Other
tail and latch sizes tried at the typical corner reversed one of the two
1 mV decisions, and so did the chosen sizes under a different integration
method. The SR latch can also start from a metastable midpoint after
power-up until the first strobe.
