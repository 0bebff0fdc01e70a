.. ===========================================================================
.. datasheet.rst  nasbiquad datasheet
.. ===========================================================================

==========================================================
nasbiquad: self-calibrating 150 Hz low-pass filter, SKY130
==========================================================

1 Description
=============

nasbiquad is a second-order Butterworth low-pass Gm-C filter for the analog
front end of an ECG patch. It sits between the low-noise amplifier and the
converter, tunes its own cutoff to 150 Hz at power-up, and draws under 1 uW
from one 1.62 to 1.98 V supply over 0 to 70 C.

Two bulk-driven OTAs in weak inversion, each with series-parallel current
division mirrors (Gm = gmb/N^2, N = 7), form a follower biquad on MIM
capacitors C1 and C2. A 5-bit DAC sets the tail current of both OTAs and of a
third, replica OTA. At power-up a redundant successive-approximation engine
on the 32.768 kHz clock integrates a 50 mV step on the replica over a counted
window of 10 cycles in each of two chopped phases, and an offset-cancelled
StrongARM comparator compares the fall of the integrator with a threshold
from the same resistor string. The code that makes the replica's time
constant match the target is held through power-down.

::

             IBIAS                 VREF
               |                    |
        +------+------+     +-------+--------+
        | nasbiquad_  |     | nasbiquad_     |  VCM, VSTEP, VTH
        | dac         |     | ladder         |-------------------+
        +--+---+---+--+     +----------------+                   |
     TAIL1 |   |   | TAILR                                       |
           |   |   +-------------+                               |
           | TAIL2               |                               |
  IN --+---v---+    +-------+    v                               v
       | OTA1  |-N1-| OTA2  |-+-- OUT       +-----------+   +------------+
       +---^---+ |  +---^---+ |   | OTA R |-| integrator|-VC| comparator |-- CMP
           |    C1      |    C2   +-------+ +-----------+   +------------+
           +------------+-----+        RST PH1 PH2 ^       AZ STROBE ^
                                       PLATEA PLATEB |                 |
   clk, rst_n, en, cal_req, CMP --> nasbiquad_cal (SystemVerilog) --+
                                    code[4:0] to the DAC, cal_en, done

2 Pins
======

The pins of the filter with its engine are listed in the following table.

=============  =========  =====================================================
Pin            Direction  Function
=============  =========  =====================================================
VDD            supply     1.62 to 1.98 V
VSS            supply     ground
IN             input      signal, common mode 0.9 V
OUT            output     filtered signal, drives up to 1 pF
IBIAS          input      reference current, 20 nA sunk from the pin
VREF           input      1.2 V reference for the calibration string
clk            input      32.768 kHz, needed during calibration only
rst_n          input      asynchronous reset of the engine, active low
en             input      filter on; calibration starts when en is high and a
                          calibration is pending
cal_req        input      asks for a new calibration, which restarts one in
                          progress
done           output     high once a calibration has finished, held
code[4:0]      output     the calibrated code, for test
=============  =========  =====================================================

3 Operating conditions
======================

Every figure of this datasheet holds under the conditions below, which are
also those of every testbench.

=============================  ==========================================
Condition                      Value
=============================  ==========================================
Supply                         1.62 to 1.98 V (1.8 V typical)
Temperature                    0 to 70 C (27 C typical)
Process corners                tt; ss with res and cap high; ff with res
                               and cap low
Reference current              20 nA with 1 GOhm in parallel
Reference voltage              1.2 V through 1 kOhm
Clock                          32.768 kHz, through a sky130_fd_sc_hd buffer
Signal source                  0.9 V common mode through 10 kOhm
Load                           1 pF
=============================  ==========================================

The corners of the tables are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C,
passives high) and ff_hot (ff, 1.98 V, 70 C, passives low).

4 Calibration sequence and timing
=================================

After rst_n the code is 10000 and a calibration is pending. Calibration
starts with en high. The engine raises cal_en, which turns on the string, the
replica's DAC bank and the comparator, and waits 32 cycles for the bias and
taps to settle. Each of six trials then resets the integrator for 2 cycles,
with the comparator auto-zeroed in the first, runs PH1 and PH2 for 16 cycles
each, strobes the comparator and reads it one cycle later. In each phase the
replica's output is held for 6 cycles while its mirror settles, and the
integrator's plate switch is closed for the last 10. A VC below VTH means
that Gm is too high. Trial 1 is at code 16, and the next trials move the code
by 6, 4, 2 and 2 codes, up when Gm is too low and down when it is too high.
The sixth trial keeps its code or takes the one below. Because the moves
after trial 1 add up to more than half the range, a wrong decision of up to
4 codes in trial 1 or 2 codes in trials 2 and 3 is taken back. After the
sixth trial cal_en falls and done rises.

The testbenches power the filter up from discharged nodes, with a 20 us
supply ramp and en raised 80 us after it. The DAC's gate line couples to VDD
through the units' gates, so a fast ramp lifts IBIAS close to VDD, where only
the reference current pulls it back. About 50 pF of PMOS capacitance from
IBIAS to VSS lands it below its final level instead, and the reference diode
settles it before the first trial at tt, ss_cold and ff_hot (the design failures note
2.20).

The timing is given in the following table.

==============================  ==============  ==============================
Event                           Cycles          Time at 32.768 kHz
==============================  ==============  ==============================
Settling after start            32              0.98 ms
One trial                       36              1.10 ms
Enable to done                  248             7.59 ms (top testbench)
==============================  ==============  ==============================

When en falls the core is off and the engine keeps the code, so the next en
wakes the filter at the held code without a calibration. The clock may stop
after done. An en that falls during a calibration aborts it and leaves it
pending. One calibration at tt is shown below, with the trial code and
VC - VTH at each strobe.

.. image:: datasheet/calibration_tt.png

5 Electrical characteristics
============================

The table gives every figure with its limit, its value at each corner and its
source. Unless the source column names another run, the figures come from
the whole run of ``signoff run signoff/nasbiquad.toml`` that CI made on a
clean clone of commit d6ebec1. The comparator's offset at ss_cold and
ff_hot comes from ``signoff sim signoff/nasbiquad.toml comparator_offset
--samples 30`` at each corner on commit 4d9a707, since the CI run draws its
30 samples at tt, and the engine's slack from ``make engine_flow`` on
commit 47a511e. In the source column, "extracted" means the whole circuit
with the OTAs from their C-only layout extraction and the other cells as
schematics, "schematic" a block from its schematic, and "model" the model
of errors and noise. Project rows are marked (p), and stretch rows (s).

==================================  ===============  ========  ========  ========  =================
Parameter                           Limit            tt        ss_cold   ff_hot    Source
==================================  ===============  ========  ========  ========  =================
Cutoff after calibration (Hz)       135 to 165       151.7     148.75    151.5     top, extracted
Cutoff, centred (p) (Hz)            145.5 to 154.5   151.7     148.75    151.5     top, extracted
Cutoff sigma over mean, 30 seeds    4 % at tt        1.17 %                        top, extracted
Q after calibration                                  0.686     0.672     0.701     top, extracted
Code after calibration (p)          1 to 30          12        17        7         top, extracted
Enable to done (ms)                 8 (4, s)         7.59      7.59      7.59      top, extracted
Kick at enable (mV)                 none             48.2      38.2      59.4      top, extracted
Kick at trial 2 (mV)                none             14.6      6.0       17.2      top, extracted
Bias within 2 % on wake-up (ms)     2                0.521     0.528     0.496     wake, extracted
OUT within 1 mV on wake-up (s)(ms)  2                missed    met       missed    wake, extracted,
                                                                                   section 9
Power-down (p) (uW)                 0.1 at tt        0.039     0.034     0.125,    wake, extracted
                                                               (s) over
THD, 50 mVpp at 20 Hz (dB)          -40                        -58.8     -61.4     thd, extracted
Output noise, 27 C (uVrms)          300 (150, s)     75.1                          noise, .noise
Output noise, 70 C (uVrms)          300 (150, s)     78.3                          noise, .noise
Least phase margin, codes 0, 31     50 deg           66.2      67.0      65.3      pm, extracted
Output offset, 3 sigma, 30 seeds    none             9.1                           top, extracted
Comparator offset, mean + 3 sigma   0.34 mV (p)      0.092     0.109     0.109     comparator_offset,
(mV)                                                                               schematic
Comparator at +1 and -1 mV (p)      1 and 0          1, 0      1, 0      1, 0      comparator_taps
Charge lost to the lag (p) (%)      1                0.455     0.443     0.439     integrator_step
Replica offset shift (p) (mV)       0.1              -0.054    -0.050    -0.057    integrator_step
Tail for the target Gm (p) (nA)     96.1 to 220      145.3     145.3     147.1     ota_gm, extracted
DAC tail, codes 0 and 31 (p) (nA)   101.4, 210       96.1,                         dac_range
                                                     220.1
Model against transistors           3 %              0.27 %    1.85 %    0.29 %    model
Model's draws within 3 % (s)        95 %             98.6 %    99.7 %    98.5 %    model
Cutoff at code 12 (s)               none             +1.1 %    -11.8 %   +15.5 %   model
Model's sigma after calibration                      1.13 %    1.12 %    1.17 %    model
DAC step error (p) (code)           0.5              0.002                         model
Engine bench, failed checks         0                0                             Verilator
Engine reset, unknown outputs       0                0                             Icarus
Engine routing violations           0                0                             OpenROAD flow
Engine setup slack, 5 % derate      0 ns             22885 ns                      OpenROAD flow
Engine hold slack, 5 % derate       0 ns             0.202 ns                      OpenROAD flow
==================================  ===============  ========  ========  ========  =================

The cutoff after calibration at the three corners is shown below, each at the
code that the top testbench's calibration found.

.. image:: datasheet/response.png

The cutoff over the 30 fixed mismatch seeds of the top testbench at tt is
shown below.

.. image:: datasheet/cutoff_mismatch.png

6 Power
=======

The power by mode and corner is listed below. In the running modes the
filter holds its code. d_cosim draws no current, so the engine's own power
comes from the OpenROAD flow's report.

==============================  ========  ========  ========  ===========================
Mode                            tt        ss_cold   ff_hot    Source
==============================  ========  ========  ========  ===========================
Running, code held (uW)         0.570     0.570     0.636     top, extracted
Engine leakage, clock stopped   0.0009                        engine_flow, tt_025C_1v80
(uW)
Running, with the engine (uW)   0.571                         top and engine_flow
Power-down, code held (uW)      0.039     0.034     0.125     wake, extracted
Running at code 31 (uW)         0.851               1.155     ``make power-code31``,
                                                              release 1
==============================  ========  ========  ========  ===========================

The engine's leakage with the clock stopped and the code held is 0.909 nW
at the tt_025C_1v80 Liberty corner (``leakage_tt_nw`` of the flow), read
from OpenSTA with every net's switching density at zero. At tt_100C_1v80 it
is 263 nW, and the PDK has no view at 70 C, so the engine's leakage at
ff_hot was not found and is not in that column.

The specification's limit of 1 uW applies at tt, where the filter with its
engine draws 0.571 uW. The power-down figure is the mean supply current
of the core from 10.5 to 12 ms of the wake testbench, with en low since
8.6 ms and the code held, taken from a transient because an operating point
can leave latches metastable. It includes the DAC's reference (20.9 nA at
tt) and the leakage of every cell, and is held to 0.1 uW at tt by the
project row ``power_down``. The code-31 figures come from release 1's run
recorded in the crossings note and were not repeated with the new
comparator. The power during the 7.6 ms of calibration, when the string
(about 0.49 uW), the replica and the comparator's preamplifier (0.55 to
0.99 uA over the crossings) also run, was not measured on its own.

7 Noise, distortion and dynamic range
=====================================

The output noise is a .noise estimate of the running filter at the calibrated
code, integrated from 0.5 to 250 Hz. ngspice has no periodic noise analysis,
and its devices are silent in transient, so no figure includes the noise that
the clock folds in. The spectrum at tt is shown below.

.. image:: datasheet/noise_tt.png

The THD is taken from a 50 mVpp tone at 20 Hz on the transistors. The output
spectrum at ss_cold is shown below.

.. image:: datasheet/thd_ss_cold.png

The dynamic range comes from the model. It divides the largest 20 Hz sine
whose THD stays at -40 dB, in rms, by the model's output noise.

==============================  ========  ========  ========
Figure                          tt        ss_cold   ff_hot
==============================  ========  ========  ========
Output noise (uVrms)            75.1      71.4      82.3
Largest input at -40 dB (mVpk)  231       203       271
Dynamic range (dB)              66.7      66.1      67.3
==============================  ========  ========  ========

The model's noise at tt (75.1 uVrms) agrees with the noise testbench's
75.1 uVrms, and its THD at 50 mVpp (-58.2 dB at ss_cold, -60.8 dB at ff_hot)
with the thd testbench within 0.7 dB. THD rises by 6 dB for each doubling of
the amplitude, so the second harmonic leads, from the change of Gm with the
common mode of the bulk-driven inputs.

8 Layout
========

The OTA is drawn by a Magic script from the PDK's device generators. Its
input quad is common-centroid with each device in its own n-well, and its
mirror units are interdigitated with dummies at the ends. The cell is
73.2 by 118.7 um (8689 um2), is clean in the PDK's KLayout DRC deck and in
Magic's full rules, and matches its schematic in LVS
(``signoff run signoff/nasbiquad_ota.toml`` ends SIGNOFF PASS). Its C-only
extraction is simulated in every testbench of the filter. The DAC, integrator,
ladder and comparator are not drawn yet.

.. image:: nasbiquad_ota.png

The engine goes through the stock OpenROAD flow on sky130_fd_sc_hd at
32.768 kHz (``make engine_flow``). Its cell area is 1853 um2 in a die of
6140 um2.

9 Verification status
=====================

The CI run of ``.ci/run`` on a clean clone of commit d6ebec1 ended SIGNOFF
PASS for both ``signoff/nasbiquad.toml`` and ``signoff/nasbiquad_ota.toml``,
with every planted fault caught and the pending list empty. Both
configurations are signed off at that commit. The run took 71 minutes while
other runs shared the machine's cores; its bench run times add up to 28,600
s, or 60 minutes over 8 cores, against the aim of 30 minutes. The largest
shares are the 33 top runs (13,600 s), the comparator offset's 30 samples
(5,400 s) and the model bench (3,000 s).

The open and partial items are listed below.

==================================  ==========================================
Item                                Status
==================================  ==========================================
Calibration within 4 ms (stretch)   Missed at 7.59 ms. In 4 ms the blanking
                                    of 6 cycles would leave at most 3 counted
                                    cycles a phase, and half a code on VC
                                    would fall near 0.1 mV (design review
                                    finding F3).
OUT settling after wake-up          Stretch row missed at tt and ff_hot
(stretch)                           after the 3.4 ms power-down of the wake
                                    testbench, and at every corner after a
                                    power-down of 10 ms. The wake
                                    testbench's record ends 5 ms after the
                                    wake, before OUT has settled, so the
                                    figure that it prints reads short and is
                                    not a settling time. The bias currents
                                    meet the specification's 2 ms.
Power-down at every corner          Stretch row missed at ff_hot: 0.125 uW
(stretch)                           against 0.1 uW, from leakage at 70 C.
                                    The project row holds it at tt
                                    (0.039 uW).
Layout                              The OTA alone is drawn. The DAC,
                                    integrator, ladder and comparator are
                                    simulated from their schematics with
                                    estimated wire loads.
Noise                               A .noise estimate at the held code. After
                                    done the engine's outputs are static and
                                    the testbenches stop the clock, so the
                                    estimate leaves out any coupling of a
                                    clock that keeps running.
Engine power                        Leakage at tt_025C_1v80 with the clock
                                    stopped, and the flow's report at its
                                    slow (100 C) and fast (-40 C) corners.
                                    The PDK has no view at 70 C.
Mismatch                            30 fixed seeds at tt in CI, 10 at
                                    ss_cold and ff_hot by ``make seeds``. The
                                    range sweep runs without mismatch.
gmin in the top testbench           The top testbench runs at ngspice's
                                    default gmin, which drains the
                                    comparator's stored offset and moves its
                                    trip point by about +0.08 mV, about 0.1
                                    code, in a scratch run. A top run at a
                                    lower gmin was not made.
==================================  ==========================================

In the CI run of d6ebec1 the planted faults C1 and C2 swapped (phase
margin), one DAC unit short in bank 1 (the model's DAC step row), the
engine's stale code (engine bench) and the drawn OTA's input well on the
wrong input (its own configuration) were caught.

The plots are drawn by ``nasbiquad/datasheet_plots.py``. The calibration
at tt is drawn from the top testbench's run folder of the CI run named in
section 5. The cutoff over the 30 seeds, the frequency response, the noise
spectrum and the THD spectrum are release 1's plots from ``make
datasheet``, which this release did not repeat. The biquad did not
change, the DAC only by the start-up capacitor on its bias line, which
leaves its DC currents as they were, and the calibration lands on the same codes (12, 17
and 7), so the response, noise and THD plots show the same circuit at the
same codes. The seed plot shows release 1's spread (2.26 %), not this
release's (1.17 % over 30 seeds in the CI run of d6ebec1).

Every run that a figure of this datasheet names can be repeated from the
project's root. ``make test`` runs the whole sign-off. ``make datasheet``
runs the testbenches behind the plots and draws them again, ``make
model-records`` gives the model's long records, ``make crossings`` the range
crossings, ``make fc-code`` the cutoff at every code and ``make layout-png``
the picture of the OTA.
