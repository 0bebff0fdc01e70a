# nasbiquad

nasbiquad is a second-order Butterworth low-pass Gm-C filter for the analog front end of an ECG patch on SKY130. It tunes its own cutoff to 150 Hz at power-up and draws under 1 uW from one 1.62 to 1.98 V supply over 0 to 70 C. It sits after the low-noise amplifier and drives the converter.

Each Gm cell is a bulk-driven PMOS pair in weak inversion with series-parallel current-division mirrors (Gm = gmb/N², N = 7), after "Low Power Bulk Driven Series Parallel OTA for Low Frequency Applications" (Shivaprasad and Kulkarni, sections 2 and 4). Two such OTAs form a follower biquad with Q = sqrt(C2/C1). A replica OTA integrates a 50 mV step on Cr = sqrt(C1·C2), chopped at half time, and a successive-approximation engine sets the 5-bit tail DAC of all three OTAs from a StrongARM comparison against a threshold from the same resistor string. The code is held through power-down.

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
           +------------+-----+                  ^ RST PH1 PH2     ^ STROBE
                                                 |                 |
   clk, rst_n, en, cal_req, CMP --> nasbiquad_cal (SystemVerilog) --+
                                    code[4:0] to the DAC, cal_en, done
```

## Results

The table lists the figures of one whole `signoff run signoff/nasbiquad.toml` (the run that `make test` makes) at the corners of the specification: tt at 1.8 V and 27 C, ss_cold at 1.62 V and 0 C, ff_hot at 1.98 V and 70 C, and 30 fixed-seed mismatch samples at tt. Every figure comes from the schematic, with estimated wire and well loads, the kit's buffer cells on every logic line and the engine running in d_cosim under Verilator.

| Figure | Limit | tt | Worst over the corners | Bench |
|---|---|---|---|---|
| Cutoff after calibration | 135 to 165 Hz | 154.7 Hz | 151.6 Hz (ss_cold) to 154.7 Hz | top |
| Cutoff sigma over mean, 30 samples | 4% | 1.95% | | top |
| Code after calibration | 1 to 30 (project row) | 13 | 18 (ss_cold), 8 (ff_hot) | top |
| Q after calibration | | 0.702 | 0.686 (ss_cold), 0.718 (ff_hot) | top |
| Calibration time, enable to done | 8 ms | 6.49 ms | 6.49 ms | top |
| Power, filter running, code held | 1 uW at tt | 0.586 uW | 0.776 uW (ff_hot, not a row) | top |
| Bias settling on wake-up, to 2% | 2 ms | 0.342 ms | 0.352 ms (ss_cold) | wake |
| THD, 50 mVpp at 20 Hz | -40 dB at ss_cold and ff_hot | | -59.0 dB (ss_cold), -61.8 dB (ff_hot) | thd |
| Output noise, 0.5 to 250 Hz, .noise estimate | 300 uVrms at tt | 73.4 uVrms (27 C) | 76.4 uVrms (70 C) | noise |
| Least phase margin of OTA1 and OTA2 in place, codes 0 and 31 | 50 deg | 65.4 deg | 64.5 deg (ff_hot) | pm |

`make run` repeats the top bench at tt alone. The model of errors and noise, the engine's reset test and flow, and the OTA's layout are not built yet. They stand in `signoff/pending`, which CI prints with the reason for each.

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

The project needs ngspice 45 with d_cosim and `vlnggen`, Verilator 5, Magic, Netgen and KLayout, GNU make, Python 3 with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, and the design is not signed off.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | the five leaf cells and the top level `nasbiquad_core`, one hand-written SPICE file each (the DAC is typed out by `gen_dac.py`) |
| `layout/` | the OTA's Magic script, its make rules and the picture's generator |
| `crossings/` | the configuration and make rules of the runs at the range crossings, outside CI |
| `rtl/` | the calibration engine, its d_cosim wrapper and the make rules that build them |
| `tb/engine/` | the engine's self-checking bench and its model of the replica and comparator |
| `benches/` | ngspice decks of the block and whole-circuit benches |
| `nasbiquad/` | measurement code (cutoff, THD, phase margin, settling) and the noise bench |
| `tests/` | tests of the measurement code, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the filter and of the drawn OTA, the locked limits and the pending list |
| `doc/` | design notes, the design review table and the design failures |
