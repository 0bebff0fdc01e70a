.. ===========================================================================
.. datasheet.rst  nasbiquad datasheet
.. ===========================================================================

=========================================================
nasbiquad: self-calibrating 150 Hz low-pass filter, SKY130
=========================================================

1 Description
=============

nasbiquad is a second-order Butterworth low-pass Gm-C filter for the analog
front end of an ECG patch. It sits between the low-noise amplifier and the
converter, tunes its own cutoff to 150 Hz at power-up, and draws under 1 uW
from one 1.62 to 1.98 V supply over 0 to 70 C.

Two bulk-driven OTAs in weak inversion, each with series-parallel current
division mirrors (Gm = gmb/N^2, N = 7), form a follower biquad on MIM
capacitors C1 and C2. A 5-bit DAC sets the tail current of both OTAs and of a
third, replica OTA. At power-up a successive-approximation engine on the
32.768 kHz clock integrates a 50 mV step on the replica over 32 cycles,
chopped at half time, and compares the fall of the integrator with a
threshold from the same resistor string. The code that makes the replica's
time constant match the target is held through power-down.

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
           +------------+-----+                  ^ RST PH1 PH2     ^ STROBE
                                                 |                 |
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
taps to settle. Each of five steps then sets its trial bit, resets the
integrator for 2 cycles, integrates for 16 cycles in each phase, strobes the
comparator and reads it one cycle later. A VC below VTH means that Gm is too
high, and the trial bit is cleared. After the fifth step cal_en falls and done
rises.

The timing is given in the following table.

==============================  ==============  ==============================
Event                           Cycles          Time at 32.768 kHz
==============================  ==============  ==============================
Settling after start            32              0.98 ms
One step                        36              1.10 ms
Enable to done                  212             6.49 ms (top testbench)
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
source. The figures come from the whole run of ``signoff run
signoff/nasbiquad.toml`` that CI made on commit CIRUN. In the source column,
"extracted" means the whole circuit with the OTAs from their C-only layout
extraction and the other cells as schematics, "schematic" a block from its
schematic, and "model" the model of errors and noise. Project rows are marked
(p), and stretch rows (s).

FIGURES_TABLE

The cutoff after calibration at the three corners is shown below, each at the
code that the top testbench's calibration found.

.. image:: datasheet/response.png

The cutoff over the 30 fixed mismatch seeds of the top testbench at tt is
shown below.

.. image:: datasheet/cutoff_mismatch.png

6 Power
=======

The power by mode and corner is listed below. The filter runs with its code
held in every case, and the engine's own power comes from the OpenROAD flow's
report, since d_cosim draws no current.

POWER_TABLE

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

DR_TABLE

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
32.768 kHz (``make engine_flow``). Its cell area is 1570 um2 in a die of
5512 um2.

9 Verification status
=====================

VERIFICATION

Every run that a figure of this datasheet names can be repeated from the
project's root. ``make test`` runs the whole sign-off. ``make datasheet``
runs the testbenches behind the plots and draws them again, ``make
model-records`` gives the model's long records, ``make crossings`` the range
crossings, ``make fc-code`` the cutoff at every code and ``make layout-png``
the picture of the OTA.
