.. ===========================================================================
.. model.rst  model of errors and noise
.. ===========================================================================

nasbiquad model of errors and noise
===================================

1 Design
--------

The model (``nasbiquad/model.py``) predicts the calibrated code and cutoff,
the spread of the cutoff before and after calibration, the output noise and
the dynamic range at one corner. Its parameters come from block simulations
at the same corner, made by the model bench (``nasbiquad/model_bench.py``),
which then calibrates the whole circuit on transistors in the same run and
compares the two cutoffs.

The filter is the follower biquad. With equal transconductances and the
effective capacitances of its two nodes, its pole frequency and quality are

::

    f0 = Gm / (2 pi sqrt(C1 C2))        Q = sqrt(C2 / C1)

and the cutoff is the -3 dB point of that second-order low-pass. The model
solves the three nodes IN, N1 and OUT with each OTA as a measured 3 x 3
port admittance G + jwC between INP, INN and OUT, so that the input
capacitances, the coupling between the inputs and the capacitive part of the
transconductance all take part. The effective C1 and C2 are then read back
from 1/H = a + bs + cs^2 at 10 to 30 Hz, where b = C1/Gm and
c = C1 C2/Gm^2.

The replica integrates the chopped step over T = 32 cycles, so that VC falls
by

::

    drop(c) = (1 - lag(c)) Gm_r(c) Vstep T / Cr + m (q(p) - q(c))

where Gm_r is the replica's chord transconductance over the 50 mV step,
q(c) = Gm_r(c) Vstep T / Cr, p is the code of the trial before, and m is
the share of that step in replica current that the output mirror still
carries (one share for a step up and another for a step down). The lag
follows a + b/Itail, because the mirror's delay goes as 1/gm. The search
keeps a bit while the drop stays below VCM - VTH less the comparator's
trip point, exactly as the engine does, so the model's code is the highest
code whose drop stays below k Vstep.

The residual after calibration adds, in quadrature, the quantisation of one
code (uniform, so its step over sqrt 12), the comparator's offset against
k Vstep, the mismatch of the replica against the two filter OTAs and their
DAC banks (sqrt 1.5 times one OTA's, since the cutoff follows
sqrt(Gm1 Gm2)/Gm_r), the capacitor units of C1, C2 and Cr, and the ladder's
ratio. Each OTA's output noise is its input-referred density from .noise
times its Gm, injected at its own output: N1 for OTA1, whose path to OUT is
the low-pass, and OUT for OTA2, whose path is a band-pass. The 10 kOhm source
adds its 4kTR through the low-pass. The noise is integrated from 0.5 to
250 Hz. The dynamic range divides the largest 20 Hz sine whose THD stays at
-40 dB, in rms, by that noise. The THD comes from a fourth-order Runge-Kutta
run of the two node equations, with each OTA's large-signal current taken
from a polynomial fit of a table against Vd and Vcm.

2 Parameters from block simulations
-----------------------------------

Every parameter is simulated at the bench's corner through the models and
cells that signoff supplies ($SIGNOFF_HEADER and $SIGNOFF_NETLIST), with the
extracted OTA. The runs of one corner are listed below in the order they
run, with their time at tt when the three corners ran side by side.

===========  ================================================  ======
Run          Gives                                             Time
===========  ================================================  ======
blocks       DAC tails at code 0, each bit alone and code 31,  24 s
             each OTA's port admittance on its own DAC bank
             at those codes, the replica's current over
             +-Vstep, the ladder taps and one MIM unit
replica      five trials of the front end in the engine's      78 s
             timing (codes 6, 6, 20, 20, 6), with VCM - VC
             and VCM - VTH before each strobe
comparator   the comparator_offset testbench, searching seven  23 s
             steps over -2 to 2 mV
ota          output current of 13 OTAs at fixed Vd from -200   6 s
             to 200 mV while Vcm ramps from 0.35 to 1.45 V,
             and .noise of an OTA on its DAC bank into a
             noiseless 1 GOhm
sampled      16 of each unit device with the PDK's mismatch    4 s
             on and a fixed seed (OTA on an ideal tail, MIM
             unit, ladder unit, comparator input device at
             0.4 uA, DAC unit mirror)
calibration  the whole core with the engine in d_cosim, as in  137 s
             the noise testbench
response     AC of the core at the code found                  2 s
===========  ================================================  ======

The tails at the other codes are the sums of the single bits, and the bench
fails if that sum misses the tail at code 31 by more than 0.5 %. Gm is a
second-order fit in tail current that must hold every measured point within
0.2 %, and the smaller admittance terms are read between the measured codes.
The capacitor counts (24 units on N1, 7 on OUT, 17 in Cr), the wire
estimates and the 1 pF load are read from the netlists, and the unit
capacitance from the simulated MIM unit (0.600 pF at tt).

3 Agreement with the transistors
--------------------------------

The figures below come from the model bench in the CI run of
``signoff run signoff/nasbiquad.toml`` on a clean clone of commit 469582e. The
transistor cutoff is the -3 dB point of an AC sweep of the core at the code
that the transistor calibration found. The model's cutoff is the nodal
solution at the model's own code.

========================  ========  ========  ========
Figure                    tt        ss_cold   ff_hot
========================  ========  ========  ========
Code, model               12        16        7
Code, transistors         12        17        7
Cutoff, model             151.64    145.51    151.40  Hz
Cutoff, transistors       151.24    148.34    150.96  Hz
fc_error_pct              0.27      1.91      0.29
fc_uncal_pct (code 12)    +1.09     -11.75    +15.52
Q                         0.679     0.667     0.692
Effective C1              15.34     17.19     13.59   pF
Effective C2              7.07      7.64      6.51    pF
Replica lag               17.8      16.1      19.6    %
Share of a step down      3.6       3.5       3.8     %
Share of a step up        -1.7      -1.9      -1.9    %
VCM - VTH                 38.88     38.88     38.87   mV
Comparator trip point     0.137     0.544     0.099   mV
========================  ========  ========  ========

The row model_agreement (3 %) is met at every corner. At ss_cold the model
reads code 17 as too fast, because its trip point for the comparator
(0.54 mV) comes from the comparator_offset testbench, where VC is fed through
2 MOhm and no trial comes before the strobe. The transistor calibration kept
code 17, so its comparator tripped lower than that. One code is 2.2 % at
ss_cold, which is the size of that error.

The uncalibrated spread is the cutoff at code 12, the code that the
calibration finds at tt, which a part that is never calibrated would hold.
It runs from -11.8 % at ss_cold to +15.5 % at ff_hot, so calibration is
needed to meet 150 Hz and 10 %.

4 Residual, noise and dynamic range
-----------------------------------

The model's figures at the calibrated code from the same runs are listed
below. The mismatch sigmas come from 16 sampled devices each (8 pairs for
the comparator), so each carries a sampling error near 18 %.

==============================  ========  ========  ========
Figure                          tt        ss_cold   ff_hot
==============================  ========  ========  ========
Quantisation                    0.71      0.65      0.84    %
Comparator offset               1.41      1.41      1.41    %
Gm of replica against filter    0.81      0.87      0.73    %
Capacitor units                 0.007     0.007     0.007   %
Ladder ratio                    0.32      0.32      0.32    %
Sigma after calibration         1.80      1.81      1.83    %
Output noise, 0.5 to 250 Hz     75.1      71.4      82.3    uVrms
THD, 50 mVpp at 20 Hz           -59.4     -58.2     -60.8   dB
Largest input at -40 dB THD     231       203       271     mV peak
Dynamic range                   66.7      66.1      67.3    dB
==============================  ========  ========  ========

Against the transistors, the noise testbench gives 75.1 uVrms at tt and
27 C, the thd testbench -58.8 dB at ss_cold and -61.4 dB at ff_hot, and the
top testbench a cutoff sigma of 2.26 % over 30 seeds. The comparator term
takes the input pair's threshold mismatch alone, 0.55 mV rms over the 8
sampled pairs, where the comparator_offset testbench gave 0.33 mV over 30
seeds of the whole comparator. The model's sigma after calibration is below
the transistors' 2.26 %, which the sampled pairs do not explain, so the
sigma is printed and gates nothing.

5 Long records
--------------

``make model-records`` runs the model's block runs at tt, ss_cold and ff_hot
(``signoff sim signoff/nasbiquad.toml model_records --corner C``) and then,
without the transistor check, prints the drop and cutoff at all 32 codes,
a calibration over 20,000 fixed-seed draws of every mismatch term, THD
against amplitude and frequency, and the output noise in several bands from
a .noise spectrum of 0.05 Hz to 2 kHz. Each corner's printout is kept in
build/model_records/CORNER.txt.

The figures below come from one run of ``make model-records`` on this
release, which takes about 6.5 minutes. The calibration over the draws varies the replica
and both filter OTAs with their banks, the capacitor units, the ladder's
ratio and the comparator's offset about its trip point, each by its sigma
from the sampled runs, and replays the search with the history of each trial.

==============================  ========  ========  ========
Figure                          tt        ss_cold   ff_hot
==============================  ========  ========  ========
Code, nominal                   12        16        7
Codes over the draws            10 to 14  14 to 19  6 to 9
Cutoff, mean of the draws       151.2     146.3     152.9   Hz
Cutoff sigma over mean          1.70      1.66      1.66    %
Lowest and highest cutoff       142.5     137.8     145.5   Hz
                                160.8     156.1     162.0   Hz
Draws within 150 Hz and 10 %    100       100       100     %
Draws within 150 Hz and 3 %     86.1      61.5      68.4    %
Noise, 0.05 to 150 Hz           63.8      61.7      69.1    uVrms
Noise, 0.5 to 150 Hz            61.7      59.4      67.3    uVrms
Noise, 0.5 to 250 Hz            75.1      71.4      82.3    uVrms
Noise, 0.5 to 1000 Hz           90.4      85.2      98.8    uVrms
==============================  ========  ========  ========

The model's cutoff at every code at tt lies within 0.3 % of the AC sweep of
the transistors (``make fc-code``, the calibration front-end note, section 6),
from 105.5 Hz at code 0 (105.4 Hz) through 166.5 Hz at code 16 (166.2 Hz)
to 198.9 Hz at code 25 (198.5 Hz). The project row cutoff_centred holds the
nominal cutoff to 150 Hz and 3 %, and the draws show that 14 to 39 % of the
parts fall outside that band under mismatch, while every draw stays within
the specification's 10 %.

THD at 20 Hz rises by 6 dB for each doubling of the amplitude, so the second
harmonic leads, from the change of Gm with the common mode of the bulk-driven
inputs. Its figures in dB are listed below.

==================  ========  ========  ========
Amplitude (peak)    tt        ss_cold   ff_hot
==================  ========  ========  ========
5 mV                -73.4     -72.2     -74.8
25 mV               -59.4     -58.2     -60.8
100 mV              -47.3     -46.2     -48.7
200 mV              -41.3     -40.1     -42.7
300 mV              -37.7     -36.6     -39.1
400 mV              -35.2     -34.0     -36.6
==================  ========  ========  ========

At 25 mV peak the THD is -71.7, -65.6, -59.4, -51.0 and -48.2 dB at 5, 10,
20, 50 and 100 Hz at tt, because OTA1's input difference grows with the
frequency.

6 Fault
-------

The planted fault ``tests/faults/dac_bank_unit_short.patch`` removes one of
the sixteen units of bank 1's MSB group, as a generator's loop that stops one
short would. OTA1's tail then takes the same current at codes 15 and 16, so
the model's largest DAC step error (``dnl_codes``) becomes 1.002 codes
against the project row dac_monotonic (0.5 code), where the design gives
0.002 code. A copy of the tree with the patch gave, at tt, code 12 from both
the model and the transistors and a model error of 0.28 %, so the cutoff
rows alone would not see the fault at tt, where the code stays below the MSB.
From code 16 up OTA1 runs one unit, about 2.5 %, short of OTA2.
