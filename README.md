# nasbiquad

nasbiquad is a second-order Butterworth low-pass Gm-C filter for the analog front end of an ECG patch on SKY130. It tunes its own cutoff to 150 Hz at power-up and draws under 1 uW from one 1.62 to 1.98 V supply over 0 to 70 C. It sits after the low-noise amplifier and drives the converter.

Each Gm cell is a bulk-driven PMOS pair in weak inversion with series-parallel current-division mirrors (Gm = gmb/N², N = 7), after "Low Power Bulk Driven Series Parallel OTA for Low Frequency Applications" (Shivaprasad and Kulkarni, sections 2 and 4). Two such OTAs form a follower biquad with Q = sqrt(C2/C1). A replica OTA integrates a 50 mV step on Cr = sqrt(C1·C2) over a counted window, 10 cycles in each of two chopped phases after 6 cycles in which its output mirror settles. A redundant successive-approximation engine sets the 5-bit tail DAC of all three OTAs from an offset-cancelled comparator (an auto-zeroed two-stage preamplifier with output offset storage before a StrongARM latch) against a threshold from the same resistor string. The code is held through power-down.

## Block diagram

```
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
```

## Results

The table lists the figures of one whole `signoff run signoff/nasbiquad.toml` (the run that `make test` makes, here `.ci/run` on a clean clone of commit d6ebec1 on 8 cores) at the corners of the specification: tt at 1.8 V and 27 C, ss_cold at 1.62 V and 0 C, ff_hot at 1.98 V and 70 C, and 30 fixed-seed mismatch samples at tt. The OTA is simulated from its drawn layout (C-only extraction) in every bench, and the DAC, integrator, ladder, comparator and the kit's buffer cells on every logic line from their schematics. The engine runs in d_cosim under Verilator. The [datasheet](doc/datasheet.rst) gives every figure with its source, the power by mode and the plots.

| Figure | Limit | tt | Worst over the corners | Bench | Netlist |
|---|---|---|---|---|---|
| Cutoff after calibration | 135 to 165 Hz | 151.7 Hz | 148.75 Hz (ss_cold) to 151.7 Hz | top | OTA extracted |
| Cutoff after calibration, centred | 145.5 to 154.5 Hz (project row) | 151.7 Hz | 148.75 Hz (ss_cold) | top | OTA extracted |
| Cutoff sigma over mean, 30 samples | 4% | 1.17% (147.95 to 155.97 Hz) | | top | OTA extracted |
| Code after calibration | 1 to 30 (project row) | 12 | 17 (ss_cold), 7 (ff_hot) | top | OTA extracted |
| Q after calibration | | 0.686 | 0.672 (ss_cold), 0.701 (ff_hot) | top | OTA extracted |
| Calibration time, enable to done | 8 ms | 7.59 ms | 7.59 ms | top | OTA extracted |
| Power, filter running, code held | 1 uW at tt | 0.570 uW (0.571 uW with the engine's leakage) | 0.636 uW (ff_hot, stretch row) | top, engine_flow | OTA extracted |
| Power-down, en low, code held | 0.1 uW at tt (project row) | 0.039 uW | 0.125 uW (ff_hot, stretch row, missed) | wake | OTA extracted |
| Kick into the input at enable and at trial 2 | none (printed) | 48.2 and 14.6 mV | 59.4 and 17.2 mV (ff_hot) | top | OTA extracted |
| Output offset, OUT minus IN, 30 samples | none (stretch row) | -0.71 mV | three sigma -9.1 and +7.6 mV about the mean | top | OTA extracted |
| Bias settling on wake-up, to 2% | 2 ms | 0.521 ms | 0.528 ms (ss_cold) | wake | OTA extracted |
| OUT within 1 mV after wake-up | 2 ms (stretch row) | missed | missed (ff_hot) | wake | OTA extracted |
| THD, 50 mVpp at 20 Hz | -40 dB at ss_cold and ff_hot | | -58.8 dB (ss_cold), -61.4 dB (ff_hot) | thd | OTA extracted |
| Output noise, 0.5 to 250 Hz, .noise estimate | 300 uVrms at tt | 75.1 uVrms (27 C) | 78.3 uVrms (70 C) | noise | OTA extracted |
| Least phase margin of OTA1 and OTA2 in place, codes 0 and 31 | 50 deg | 66.2 deg | 65.3 deg (ff_hot) | pm | OTA extracted |
| Comparator offset, mean and three sigma, 30 samples | within 0.34 mV, half a code (project row) | -0.085 and +0.092 mV | 0.109 mV (ss_cold and ff_hot, 30 samples each, commit 4d9a707) | comparator_offset | comparator schematic |
| Charge lost to the replica's lag | 1% (project row) | 0.455% | 0.455% (tt), 0.439% (ff_hot) | integrator_step | OTA extracted |
| Model's calibrated cutoff against the transistors | 3% | 0.27% | 1.85% (ss_cold, code 17 in the model, 18 on transistors) | model | OTA extracted |
| Model's share of mismatch draws within 150 Hz and 3% | 95% (stretch row) | 98.6% | 98.5% (ff_hot) | model | OTA extracted |
| Cutoff at the tt code without calibration | none (stretch row) | +1.1% | -11.8% (ss_cold) to +15.5% (ff_hot) | model | OTA extracted |
| Largest DAC step error of the three banks | 0.5 code (project row) | 0.0024 code | | model | DAC schematic |
| Engine's self-checking bench, failed checks | 0 | 0 (1781 searches, 128 injected wrong decisions) | | engine_bench | Verilator |
| Engine outputs unknown after reset | 0 | 0 | | engine_reset | Icarus |
| Engine routing, DRC, slew, capacitance and fanout violations | 0 | 0 | | engine_flow | sky130_fd_sc_hd |
| Engine setup and hold slack, slow and fast corners, 5% derate | 0 ns | | 22885 ns setup, 0.202 ns hold (commit 47a511e) | engine_flow | sky130_fd_sc_hd |

The project rows on the blocks (comparator decisions at +1 and -1 mV through the ladder taps, chopping, DAC range, the OTA's tail need and the engine in d_cosim) are met at every corner. In that run every item of both configurations passed, the planted faults (C1 and C2 swapped, one DAC unit short in bank 1, the engine's stale code, and one input well of the drawn OTA tied to the wrong input) were caught, `signoff/pending` was empty, and both `signoff run signoff/nasbiquad.toml` and `signoff run signoff/nasbiquad_ota.toml` ended SIGNOFF PASS. The top-class benches start their transient from discharged nodes (`uic`), which also brought out a slow start of the DAC's bias line after a fast supply ramp, mended by a start-up capacitor (design failure notes 2.19 and 2.20). The comparator offset bench runs its 30 samples at tt; its figures at ss_cold and ff_hot come from 30 samples each at commit 4d9a707. The run took 71 minutes on a clean clone while other runs shared the machine's cores; its bench run times add up to 28,600 s, or 60 minutes over 8 cores, against the aim of 30 minutes. The engine's cell area after the flow is 1853 um2, and its leakage with the clock stopped at tt_025C_1v80 is 0.909 nW.

Outside CI, `make sweep` runs the top bench at 40 corners (tt, ss, ff, sf and fs, the passives low and high, 1.62 and 1.98 V, 0 and 70 C), where every cutoff lies within 150 Hz and 3% (-1.07 to +2.43%, commit d6c8f05, the circuit of the CI run above). `make seeds` runs it over 10 mismatch seeds at ss_cold and ff_hot, where all 20 lie within 3% (sigma over mean 0.91 and 0.42%, commit 80f08cb, which started the top bench from the operating point and was not run again after the start-up change). `make crossings` runs each block's shortest bench at four crossings of the ranges. `make fc-code` gives the cutoff at every code, and `make power-code31` the power at code 31. The crossings note in doc/ gives these runs.

The model of errors and noise (the model note in doc/) takes its parameters from block runs at each corner and is compared with a transistor calibration in the same bench. `make model-records` runs its long records (the code sweep, 20,000 fixed-seed mismatch draws of the calibration, THD against amplitude and frequency, and noise in bands), and `make datasheet` the runs behind the datasheet's plots.

`make run` repeats the top bench at tt alone.

## Layout

The OTA is drawn by one Magic Tcl script (`layout/nasbiquad_ota.tcl`, run by `make layout`) from the kit's device generators, wired with explicit paint and vias. The input quad is common-centroid, each device in its own n-well with its n-tap ring on its input. The mirror units are interdigitated in two columns with a dummy at each end, and the output mirror pairs sit side by side. The cell is 73.2 by 118.7 um (8689 um2). `signoff run signoff/nasbiquad_ota.toml` finds no DRC error in the kit's KLayout deck or in Magic's full rules, matches LVS, and every bench of the filter simulates its C-only extraction. The OTA layout note in doc/ gives the floorplan and the extracted loads.

![The drawn OTA](doc/nasbiquad_ota.png)

`make layout-png` draws the picture with KLayout's Python module from the GDS that `make layout` writes into build/.

## Set-up

Two commands do all the set-up on a fresh machine. The first calibrates the filter at typical and prints the code, the calibration time and the cutoff. The second is the CI job.

```
make run
make test
```

`make test` builds the engine's d_cosim library from source, runs the Python tests, runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending`. `.ci/run` installs what it needs and then calls `make test`.

## Tools

The project needs ngspice 45 with d_cosim and `vlnggen`, Verilator 5, Icarus Verilog 12 or later, Magic, Netgen and KLayout, Yosys with its slang front end and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, Python 3 with NumPy, pytest and matplotlib, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, and the design is not signed off.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | the five leaf cells and the top level `nasbiquad_core`, one hand-written SPICE file each (the DAC is typed out by `gen_dac.py`) |
| `layout/` | the OTA's Magic script, its make rules and the picture's generator |
| `crossings/` | the configurations, make rules and summaries of the runs at the range crossings, the range sweep and the mismatch seeds, outside CI |
| `rtl/` | the calibration engine, its d_cosim wrapper and the make rules that build them and run its benches |
| `tb/engine/` | the engine's self-checking bench with its model of the replica and comparator, and its reset test in Icarus |
| `flow/` | the engine's settings and script for the stock OpenROAD flow |
| `benches/` | ngspice decks of the block and whole-circuit benches |
| `nasbiquad/` | measurement code (cutoff, THD, phase margin, settling), the ngspice runner that the noise and model benches share, the noise bench, the model of errors and noise with its bench and long records, and the datasheet's plots |
| `datasheet/` | the make rules of the datasheet's runs and plots |
| `tests/` | tests of the measurement code and the model, the engine's reset test against its planted bug, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the filter and of the drawn OTA, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, design notes, the design review table and the design failures |
