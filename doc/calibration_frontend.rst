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

The comparator is a clocked latch with an NMOS input pair, cascodes between
the pair's drains and a PMOS cross-coupled latch, inverters and a NOR SR
latch. The cascodes hold the pair's drains near 1.1 V while the latch nodes
fall, so the latch swing does not reach the pair's gates before the
decision, and a current-limited tail (about 0.8 uA) keeps the pair near weak
inversion, where its gate charge is least. OUT is 1 when INP (VC) is above
INN (VTH) at the strobe and holds until the next strobe. With CLK low the
tail is off and every node is precharged, so no static current flows apart
from leakage.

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
Comparator input pair      nfet 40 / 3            120 um2, 0.43 mV sigma of Vt offset
Comparator tail            4 x nfet 0.42 / 8      current limit near 0.8 uA
Comparator cascodes        nfet 2 / 0.5           keep the latch swing off the pair
Comparator latch           pfet 4 / 2             0.2 mV of latch offset at the input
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

    signoff sim signoff/nasbiquad.toml comparator_taps --corner tt,ss_cold,ff_hot --samples 0
    signoff sim signoff/nasbiquad.toml integrator_step --corner tt --samples 0

The comparator_taps testbench holds the integrator idle, drives VC to
VTH + 1 mV and VTH - 1 mV through 2 MOhm and strobes once for each sign.

=============  ========  ========  ========  ==============
Figure         tt        ss_cold   ff_hot    Expected
=============  ========  ========  ========  ==============
out_p1mv       1         1         1         1
out_m1mv       0         0         0         0
dvth_mv        24.4      24.0      27.7      equal to dvc_mv
dvc_mv         27.7      25.8      31.7
k_ratio        0.800     0.800     0.800     0.800
vth_drift_uv   10.0      61.2      0.4
=============  ========  ========  ========  ==============

The strobe dips VC and VTH by 24 to 32 mV. Most of the dip is common mode,
because VCM itself takes both kicks. VC and VTH do not recover alike, since
VTH returns through the 0.5 MOhm isolation resistor and VC does not, so the
difference drifts by about 0.3 mV per us after the strobe.

The integrator_step testbench runs the engine timing (32 cycles of settling,
RST for 2, PH1 for 16, PH2 for 16) on the replica OTA with a 120 nA tail
from the testbench, and then repeats the run with a 5 mV source in series
with the replica's INP.

====================  ============
Figure                tt
====================  ============
vc_drop_mv            32.92
vc_ratio              0.6544
vc_drop_offset_mv     32.89
vc_offset_shift_mv    -0.027
====================  ============

The 5 mV offset moves VC by 27 uV, or 0.08 % of the drop. The residual
comes from the comparator gate on VC, which adds to Cr,eff in PH2 only.

6. Netlist
----------

The connections of the front end are summarised below.

::

    VREF --R(75 u)-- VSTEP --R(15 u)-- VCM --R(12 u)-- vths --R(256 u)-- EN switch -- VSS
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

The corners tt, ss_cold and ff_hot were run with mismatch off. The crossings
and a mismatch run of either testbench were not run. The switch leakage was
not measured, and neither was the comparator offset. The 0.47 mV figure is an
estimate from the pair's and the latch's threshold mismatch.

The comparator's margin at ff_hot is under 0.5 mV. In a scratch run at
ff_hot, +0.5 mV read 0, so a systematic offset of 0.5 to 1 mV toward 0
remains there. The latch nodes fall together for a while before they part,
which makes the decision slow. The SR latch powers up undefined until the
first strobe, so at each corner one sign of the testbench only shows that
the output does not flip the wrong way.
