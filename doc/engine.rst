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
benches. Not run yet: the Icarus reset test (engine_reset) and the stock
OpenROAD flow at the slow and fast corners (engine_flow). No slack or area
figure exists yet.
