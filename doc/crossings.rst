.. ===========================================================================
.. crossings.rst  block and filter figures at the range crossings
.. ===========================================================================

nasbiquad range crossings
=========================

1 Crossing corners
------------------

The locked corners pair each process with the passives of the same side.
Slow devices run cold at 1.62 V with the resistors and MIM capacitors high
(ss_cold), and fast devices run hot at 1.98 V with them low (ff_hot). The
specification's ranges of 1.62 to 1.98 V and 0 to 70 C, with the passives
free to move against the transistors, also allow two crossings, which are
the corners that take the calibration to the ends of the DAC.

At ss, 0 C and 1.62 V with the passives low (ss_cold_plow), the MIM
capacitors are small, so the filter needs the least Gm, and UT is at its
lowest, so each nanoampere of tail gives the most Gm. The code moves toward
00000. At ff, 70 C and 1.62 V with the passives high (ff_hot_lowv), the MIM
capacitors are about 13 % large and UT is about 14 % above its 27 C value,
so the filter needs the most tail current. The code moves toward 11111.
This is the failing case of finding D4 of the design review.

The crossing corners are defined as follows.

=============  =======  =======  ======  =========  =========
Corner         Process  VDD (V)  T (C)   Resistors  Capacitors
=============  =======  =======  ======  =========  =========
ss_cold_plow   ss       1.62     0       low        low
ff_hot_lowv    ff       1.62     70      high       high
=============  =======  =======  ======  =========  =========

2 Runs
------

The configuration ``crossings/nasbiquad_crossings.toml`` includes the
project's sign-off configuration, so it holds the same benches, rows and
netlists, and adds the two corners and the ``power_code31`` testbench. It
lies outside ``signoff/``, so CI never runs it. These runs are made outside
CI by ``make crossings``, which runs the shortest testbench of each block and
the whole-filter testbench at both crossings, one run at a time. Each run is

::

    signoff sim crossings/nasbiquad_crossings.toml BENCH --corner CORNER \
        --samples 0 --out build/crossings/BENCH_CORNER -j 1

The summary goes to ``build/crossings/summary.txt`` with the commit and the
files changed since it. A run that crashes or prints no figure is listed as
failed. The top testbench's mismatch samples are left out with
``--samples 0``, so every figure is a nominal run.

Every figure in this note comes from simulation. The OTA is simulated from
its extracted layout and every other cell as a schematic, and the
calibration engine runs in d_cosim. The figures come from one ``make
crossings`` run on commit fd39302, started at 10:36 UTC on 2026-12-25, which
took 20 minutes.

The signoff tool judges every row at the corner given by ``--corner``, the
rows restricted to tt included. The rows marked (tt) below are held at tt
alone in the sign-off run and are shown here only for reference.

3 Slow, cold, passives low
--------------------------

The figures at ss_cold_plow are listed below against their rows.

================  ==================  ==========  ======================  ======================
Testbench         Figure              Value       Row and limit           Result
================  ==================  ==========  ======================  ======================
ota_gm            itail_need_na       145.27      96.1 to 220 nA          met
dac_range         itail_c0_na         94.73       at most 101.4 nA (tt)   met
dac_range         itail_c31_na        217.01      at least 210 nA (tt)    met
comparator_taps   out_p1mv            1           at least 1              met
comparator_taps   out_m1mv            0           at most 0               met
comparator_taps   k_ratio             0.7725      no row                  printed
integrator_step   vc_drop_mv          36.43       no row                  printed
integrator_step   vc_offset_shift_mv  -0.0019     -0.1 to 0.1 mV          met
engine_cosim      code                25          exactly 25              met
engine_cosim      done                1           at least 1              met
top               code                8           1 to 30                 met
top               fc_hz               152.90      135 to 165 Hz           met
top               fc_hz               152.90      145.5 to 154.5 Hz       met
top               cal_ms              6.49        at most 8 ms            met
top               cal_ms              6.49        at most 4 ms (stretch)  missed
top               p_uw                0.452       at most 1 uW (tt)       met
================  ==================  ==========  ======================  ======================

The small MIM capacitors and the low UT take the code down to 8, still 8
codes above the bottom of the DAC. The last trials were decided at
+0.66 mV (code 8) and -0.27 mV (code 9), so the cutoff lies 1.6 Hz inside
the project row ``cutoff_centred``. The comparator, which read 0 at +1 mV
here in an earlier run at ngspice's default tolerance, reads both signs
right at reltol = 1e-4 and decides in 241 ns. The top testbench gives
Q = 0.706 and an output offset of -0.78 mV.

4 Fast, hot, low supply, passives high
--------------------------------------

The figures at ff_hot_lowv are listed below against their rows.

================  ==================  ==========  ======================  ======================
Testbench         Figure              Value       Row and limit           Result
================  ==================  ==========  ======================  ======================
ota_gm            itail_need_na       147.17      96.1 to 220 nA          met
dac_range         itail_c0_na         95.74       at most 101.4 nA (tt)   met
dac_range         itail_c31_na        219.34      at least 210 nA (tt)    met
comparator_taps   out_p1mv            1           at least 1              met
comparator_taps   out_m1mv            0           at most 0               met
comparator_taps   k_ratio             0.7728      no row                  printed
integrator_step   vc_drop_mv          28.70       no row                  printed
integrator_step   vc_offset_shift_mv  -0.026      -0.1 to 0.1 mV          met
engine_cosim      code                25          exactly 25              met
engine_cosim      done                1           at least 1              met
top               code                17          1 to 30                 met
top               fc_hz               148.87      135 to 165 Hz           met
top               fc_hz               148.87      145.5 to 154.5 Hz       met
top               cal_ms              6.49        at most 8 ms            met
top               cal_ms              6.49        at most 4 ms (stretch)  missed
top               p_uw                0.664       at most 1 uW (tt)       met
================  ==================  ==========  ======================  ======================

The code lands at 17, well inside the DAC, so the range of (24 + code)
units covers this crossing (finding D4 of the design review). Note that
``itail_need_na`` is taken against the nominal 10.5 pF, so it leaves out the
capacitor corner, which the top testbench's code includes. The top
testbench gives Q = 0.668 and an output offset of -1.23 mV.

5 Supply power at code 31
-------------------------

The testbench ``benches/power_code31.sp`` holds the whole core at code 11111
with EN high and CALEN, RST, PH1 and PH2 low, each driven through a kit
buffer cell from its own supply. The input is 0.9 V through 10 kOhm and OUT
carries 1 pF. The run starts from discharged nodes, with the supplies rising
in 20 us, and uses Gear integration. One strobe at 200 us sets the
comparator's output latch, because from discharged nodes its two NOR gates
otherwise stay near mid-supply together and draw about 56 uA at ff_hot. The
mean VDD power is taken from 5 to 6 ms, and the mean from 4 to 5 ms agrees
within 0.02 %. It is run by ``make power-code31``.

The figures are listed below.

=======  =======  =====  ==========  ===============
Corner   VDD (V)  T (C)  p31_uw      OUT (mV)
=======  =======  =====  ==========  ===============
tt       1.80     27     0.851       902.2
ff_hot   1.98     70     1.155       899.1
=======  =======  =====  ==========  ===============

The power row of the specification applies at tt with the calibrated code,
where the top testbench gives a lower figure. At code 31 the filter draws
0.851 uW at tt, which is above the 0.8 uW that finding D4 of the design review
expected for the top code, and 1.155 uW at ff_hot.

6 Status
--------

Every row that binds at the locked corners is met at both crossings, so no
crossing case had to be added as a row or listed as open. The stretch row
calibration_time_stretch is missed at both crossings (6.49 ms against
4 ms), as at the locked corners.

The power_code31 figures come from one ``make power-code31`` run on commit
fd39302, started at 10:58 UTC on 2026-12-25.

The thd, wake, noise and pm testbenches and the mismatch samples were not run
at the crossings.
