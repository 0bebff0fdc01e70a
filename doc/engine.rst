.. ===========================================================================
.. engine.rst  calibration engine datasheet section
.. ===========================================================================

Calibration engine
==================

1 Design
--------

nasbiquad_cal is a five-bit successive-approximation engine on the
32.768 kHz clock. It sets the DAC code that biases every OTA, so that the
replica integrator, whose capacitor equals sqrt(C1*C2), has the time constant
of a 150 Hz cutoff. It is one SystemVerilog module of plain flip-flops with an
asynchronous active-low reset. A generic Yosys synthesis gives 25 flip-flops
and no latch. Every output is a flip-flop, so no output can glitch. The code
is held in flip-flops that need no clock, so the clock may stop once done is
asserted.

2 Ports
-------

The ports of nasbiquad_cal are listed below.

+---------+-----------+-------+------------------------------------------------+
| Port    | Direction | Width | Function                                       |
+=========+===========+=======+================================================+
| clk     | in        | 1     | 32.768 kHz clock, rising edge                  |
+---------+-----------+-------+------------------------------------------------+
| rst_n   | in        | 1     | Asynchronous reset, active low                 |
+---------+-----------+-------+------------------------------------------------+
| en      | in        | 1     | Filter enable, sampled on clk                  |
+---------+-----------+-------+------------------------------------------------+
| cal_req | in        | 1     | Calibration request, level sampled on clk      |
+---------+-----------+-------+------------------------------------------------+
| cmp     | in        | 1     | Comparator, high when VC is at or above VTH    |
+---------+-----------+-------+------------------------------------------------+
| code    | out       | 5     | DAC code (B4 to B0)                            |
+---------+-----------+-------+------------------------------------------------+
| cal_en  | out       | 1     | Ladder, replica bank and comparator enable     |
+---------+-----------+-------+------------------------------------------------+
| int_rst | out       | 1     | Replica reset to VCM                           |
+---------+-----------+-------+------------------------------------------------+
| ph1     | out       | 1     | First integration phase                        |
+---------+-----------+-------+------------------------------------------------+
| ph2     | out       | 1     | Second integration phase, inputs and plates    |
|         |           |       | swapped                                        |
+---------+-----------+-------+------------------------------------------------+
| strobe  | out       | 1     | Comparator clock                               |
+---------+-----------+-------+------------------------------------------------+
| done    | out       | 1     | Calibration complete, code valid               |
+---------+-----------+-------+------------------------------------------------+

After reset the code is 10000, calibration is pending and every other output
is low. en and cal_req are taken as synchronous to clk, and no synchroniser is
placed on them.

3 Calibration sequence
----------------------

A calibration starts on the first clock edge at which en is high and
calibration is pending. It is a level condition, so an en that is already high
when rst_n is released also starts one. At the start the code is loaded with
10000, cal_en is set, done is cleared, and the engine waits for the bias
and the ladder taps to settle. Five steps follow, MSB first. Each step sets
its trial bit with the lower bits cleared, resets and integrates the replica,
strobes the comparator and reads cmp one cycle later. A low cmp means that VC
fell below VTH, so Gm is too high and the trial bit is cleared.

The intervals of one calibration are given below in clock cycles.

+-------------+--------+--------------------------------------------+
| Interval    | Cycles | Outputs asserted                           |
+=============+========+============================================+
| Settle      | 32     | cal_en                                     |
+-------------+--------+--------------------------------------------+
| Reset       | 2      | cal_en, int_rst                            |
+-------------+--------+--------------------------------------------+
| Phase 1     | 16     | cal_en, ph1                                |
+-------------+--------+--------------------------------------------+
| Phase 2     | 16     | cal_en, ph2                                |
+-------------+--------+--------------------------------------------+
| Strobe      | 1      | cal_en, strobe                             |
+-------------+--------+--------------------------------------------+
| Read        | 1      | cal_en                                     |
+-------------+--------+--------------------------------------------+
| Total       | 212    | 32 + 5 x 36, or 6.47 ms                    |
+-------------+--------+--------------------------------------------+

cmp is sampled on the edge that ends the read cycle, and that edge also sets
the next trial bit. After the fifth step cal_en falls, done rises, the code is
held and calibration is no longer pending. int_rst, ph1, ph2 and strobe never
overlap and are low whenever cal_en is low.

4 Control events
----------------

The response of the engine to its control inputs is listed below.

+----------------------------------+-------------------------------------------+
| Event                            | Response                                  |
+==================================+===========================================+
| en falls during a calibration    | Aborted on the next edge. The code        |
|                                  | reloads 10000, cal_en falls and           |
|                                  | calibration stays pending.                |
+----------------------------------+-------------------------------------------+
| en low with no calibration       | Code and done held, nothing changes.      |
| running                          |                                           |
+----------------------------------+-------------------------------------------+
| en high after done, nothing      | No calibration. The held code is used.    |
| pending                          |                                           |
+----------------------------------+-------------------------------------------+
| cal_req with en low              | Calibration becomes pending and starts    |
|                                  | when en is next high.                     |
+----------------------------------+-------------------------------------------+
| cal_req with en high             | A calibration starts, or restarts from    |
|                                  | 10000 with the full settle interval.      |
|                                  | done follows 212 cycles after the last    |
|                                  | edge at which cal_req is seen high.       |
+----------------------------------+-------------------------------------------+
| Clock stopped after done         | Code and done held indefinitely.          |
+----------------------------------+-------------------------------------------+

The engine does not power the analog core down itself. The core is switched
off by en outside the engine.

5 Co-simulation wrapper
-----------------------

nasbiquad_cal_cosim places the engine behind one input vector and one output
vector, because the interface that Verilator generates reorders scalar ports.
d_cosim connects its port lists from the most significant bit down, so the
netlist lists din as [cmp cal_req en rst_n clk] and dout as
[done strobe ph2 ph1 int_rst cal_en code4 code3 code2 code1 code0].

The bit assignment of the wrapper is given below.

+------------+-----------+-------------+-----------+
| Input bit  | Signal    | Output bit  | Signal    |
+============+===========+=============+===========+
| din[0]     | clk       | dout[4:0]   | code      |
+------------+-----------+-------------+-----------+
| din[1]     | rst_n     | dout[5]     | cal_en    |
+------------+-----------+-------------+-----------+
| din[2]     | en        | dout[6]     | int_rst   |
+------------+-----------+-------------+-----------+
| din[3]     | cal_req   | dout[7]     | ph1       |
+------------+-----------+-------------+-----------+
| din[4]     | cmp       | dout[8]     | ph2       |
+------------+-----------+-------------+-----------+
|            |           | dout[9]     | strobe    |
+------------+-----------+-------------+-----------+
|            |           | dout[10]    | done      |
+------------+-----------+-------------+-----------+

``make cosim`` builds build/cosim/nasbiquad_cal_cosim.so with
``ngspice vlnggen``. The script names its output after the last argument that
ends in ".v", so the ".sv" sources give a bare ".so", which the target
renames. The script also exits 0 when Verilator fails, so the target checks
for the output file.

Note that the Verilated flip-flops start at zero and react to edges only. A
reset that is low from time zero is applied at the first rising clock edge,
so every deck must hold rst_n low across at least one clock edge.

6 Verification
--------------

``make engine_bench`` builds tb/engine with Verilator (--binary --timing) and
runs it. The bench drives the engine against a behavioural loop model. The
model adds a charge of 24 + code DAC units on every clock cycle in which ph1
or ph2 is high, clears it on int_rst, and at each strobe answers cmp = 1 when
the charge is at or below (24 + true code) x 32. A wrong phase length, a
missing reset or a comparator read at the wrong edge therefore changes the
final code. A monitor compares int_rst, ph1, ph2 and strobe with the expected
sequence on every cycle of every calibration, and checks for overlap and for
phase outputs outside calibration. Each failed check prints one line, and the
run ends with ``failures = N``.

The checks of the bench are listed below.

+-----------------------------+------------------------------------------------+
| Check                       | Condition                                      |
+=============================+================================================+
| reset_values,               | Code 10000 and every other output low in       |
| reset_no_start_without_en   | reset and after it while en is low             |
+-----------------------------+------------------------------------------------+
| true_NNNNN,                 | Final code for true codes 0.4, -3, 1.0, 12.5,  |
| true_below_range,           | 15.7, 16.2, 21.0, 31.5 and 40, and 212 cycles  |
| true_above_range            | from en to done                                |
+-----------------------------+------------------------------------------------+
| stale_*                     | Held 01100, then cal_req with the true code at |
|                             | 21.5 ends at 10101, 212 cycles after cal_req   |
+-----------------------------+------------------------------------------------+
| abort_*                     | en low after 100 cycles reloads 10000 with     |
|                             | cal_en and done low, stays idle, and the next  |
|                             | en calibrates to 10101                         |
+-----------------------------+------------------------------------------------+
| en_at_reset_*               | en high while rst_n is released gives 00101    |
|                             | in 212 cycles                                  |
+-----------------------------+------------------------------------------------+
| req_mid_*                   | cal_req at cycle 150 restarts from 10000 and   |
|                             | ends at 11010, 212 cycles after cal_req        |
+-----------------------------+------------------------------------------------+
| clock_stop_hold,            | 100 ms with no clock edge holds code and done, |
| clock_restart_hold          | and a restarted clock does not recalibrate     |
+-----------------------------+------------------------------------------------+
| en_low_hold,                | en low and high again after done hold the      |
| en_again_no_recal           | code without a calibration                     |
+-----------------------------+------------------------------------------------+
| req_with_en_low_waits,      | cal_req with en low waits for en, then         |
| req_then_en_*               | calibrates to 10001                            |
+-----------------------------+------------------------------------------------+
| sequence, overlap,          | Monitor totals over the whole run              |
| idle_outputs                |                                                |
+-----------------------------+------------------------------------------------+

The deck benches/engine_cosim.sp (bench engine_cosim) loads the library in
d_cosim. Every input comes from a source through a sky130_fd_sc_hd__buf_1
cell and an adc_bridge, and every output leaves through a dac_bridge and a
buf_1 loaded with an estimated 10 fF. en rises at 5 us and rst_n at 50 us,
and cmp follows a fixed pattern that reads 1 1 0 0 1 at the five decision
edges. The deck prints cal_ms from en to done at VDD/2, the decoded code and
done.

The planted fault tests/faults/engine_stale_code.patch keeps the lower four
bits of the held code at a calibration start. It leaves the first calibration
after reset correct and must make engine_bench fail.

The results of the runs made so far are given below. The engine bench has no
corners. engine_cosim runs on the schematic of the kit's buffer cells, at tt
below and at every corner in the sign-off run, with the same code and time.

+-------------------------------------------------+-----------------------------+
| Run                                             | Result                      |
+=================================================+=============================+
| make -s engine_bench                            | failures = 0, about 11 s    |
|                                                 | from a clean build          |
+-------------------------------------------------+-----------------------------+
| signoff sim ... engine_bench --corner tt        | failures = 0, row met       |
+-------------------------------------------------+-----------------------------+
| engine_bench with the planted fault applied to  | failures = 4 (stale code,   |
| a copy of the tree                              | restart loads, req_then_en) |
+-------------------------------------------------+-----------------------------+
| signoff sim ... engine_cosim --corner tt        | cal_ms = 6.5258, code = 25  |
|                                                 | (11001), done = 1, 9 s      |
+-------------------------------------------------+-----------------------------+
| The same bench compiled with iverilog -g2012    | failures = 0                |
+-------------------------------------------------+-----------------------------+

cal_ms includes the 56 us from en to the start edge, because rst_n is held
past the first clock edge. The engine itself takes 212 cycles.

The engine also runs inside the whole circuit in the top, thd, wake and noise
benches.

7 Reset test
------------

The reset test (``tb/engine/nasbiquad_cal_reset_tb.sv``, run by
``make engine_reset`` under Icarus with ``-g2012``) holds two copies of the
engine that differ only in en. Before reset every input is X or Z, and
through the reset pulse clk, en, cal_req and cmp cycle through X, 0, Z and 1,
so the clock makes edges of every kind. After release one copy has en low
and the other en high, while cal_req and cmp keep cycling. Each of the 22
output bits is counted once if it is X or Z at any sample after reset, and
the count is printed as ``unknown_outputs``. With en high the engine is
still in its 32 settling cycles at the last sample, where cmp is never
read, so an unknown output can only come from a register that reset missed.

Inputs are only X or Z before reset, because a defined level at a clock edge
could load a register that reset misses and hide it. Icarus takes the else
branch of an unknown condition, so a missing reset of state, count, trial or
pending does not reach an output and is not seen by this test. The
reset_values and en_at_reset checks of engine_bench cover those four. The
planted copy in ``tests/faults/engine_reset_missing.patch``, which leaves
code out of the reset, gives 10 unknown outputs, and a Python test applies
it to a copy of the tree on every run of ``make pytest``.

8 Physical implementation
-------------------------

``flow/run_flow.py`` (``make engine_flow``) runs the stock OpenROAD flow of
the PDK's sky130hd platform on nasbiquad_cal from the RTL, with the slang
front end, in build/flow. The clock is 32.768 kHz (30517.578 ns). The flow
repairs at two Liberty corners, ss_100C_1v60 and ff_n40C_1v95, with a hold
margin of 0.1 ns, and the SDC derates every cell and net by 5 % (0.95 early,
1.05 late). Inputs and outputs carry a delay of a quarter of the period.
The script then runs the PDK's KLayout deck (front end, back end and grid
rules) on the final GDS, and times the routed design from 6_final.odb and
6_final.spef with one corner loaded at a time.

``violations`` adds the router's DRC count, the nets that break the antenna
rule and the KLayout deck's items. The figures below come from the
engine_flow bench in the CI runs on clean clones of 469582e and 1c824c6,
which gave the same values, and the core and die areas from the flow's
floorplan log of the second.

=========================  ====================================
Figure                     Value
=========================  ====================================
violations                 0
Worst setup slack          22885.40 ns (slow corner)
Worst hold slack           0.1855 ns (fast corner)
Cell area                  1570 um2 (core 4115 um2, die 5512 um2)
Power, slow corner         1.05 uW, 91.5 % of it leakage at 100 C
Power, fast corner         0.171 uW
Run time                   100 to 106 s in CI, beside the other benches
=========================  ====================================

The power is the flow's report with OpenSTA's default activity (each input
switching 0.1 times a period, propagated through the logic) at 32.768 kHz.
The slow Liberty corner is at 100 C, above the 0 to 70 C of the filter,
and the PDK's sky130hd views hold no corner at 70 C, so no figure of the
engine's power over the filter's own range was made. The engine's power is
not part of the filter's power row, because d_cosim draws no current.
