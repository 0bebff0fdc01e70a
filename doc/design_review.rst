.. ===========================================================================
.. design_review.rst  design review findings and their tests
.. ===========================================================================

nasbiquad design review
=======================

1 Review
--------

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the specification, the plan and the locked limits.
They worked concrete cases by hand against the kit's model files and reported
nine faults, each with a failing case (D1 to D9). The first whole circuit was
then reviewed in the same way against its own runs, which gave five more
findings (R1 to R5). The plan and the circuit were fixed and no limit was
eased. Every finding is listed below with the test or run that covers it in
this release and the work that remains.

Release 1 was reviewed again from its netlists, its engine, its CI run on a
clean clone and the top testbench's waveforms, with the top testbench run at
corners outside CI (R6 to R13). The plan for release 2 was reviewed before
its design work (F1 to F5). F3 concerns the calibration and is covered here.
F1, F2, F4 and F5 concern the high-pass section, which is not built yet.

2 Findings
----------

The table gives each finding, its severity and its fix.

+----+-------------------------------------------+----------+----------------------------------------------+
| ID | Failing case                              | Severity | Fix                                          |
+====+===========================================+==========+==============================================+
| D1 | Comparator kickback (0.15 to 0.27 pC)     | Fatal    | VTH carries a capacitor equal to the VC node |
|    | collapses a bare ladder tap, every step   |          | (17 MIM units), VCM and VSTEP are decoupled  |
|    | reads "Gm too high", code ends at 00000   |          |                                              |
+----+-------------------------------------------+----------+----------------------------------------------+
| D2 | The replica's auto-zero hold node cannot  | Fatal    | Auto-zero removed. The replica integrates    |
|    | settle from power-up within 32 cycles, so |          | with its inputs swapped and Cr's plates      |
|    | the code lands 10 to 40% low in fc        |          | reversed at half time, so its offset cancels |
+----+-------------------------------------------+----------+----------------------------------------------+
| D3 | The held correction droops at 70 C        | Serious  | No held node (D2)                            |
|    | through leakage and gmin, fc 3 to 16% low |          |                                              |
+----+-------------------------------------------+----------+----------------------------------------------+
| D4 | The kit's body coefficient (0.18 to 0.205)| Serious  | Tail of (24 + code) units, the unit set from |
|    | needs more tail than the first DAC range, |          | an OTA simulation of Gm against tail current |
|    | so the code pins at 11111 at the fast,    |          |                                              |
|    | hot, low-supply crossing                  |          |                                              |
+----+-------------------------------------------+----------+----------------------------------------------+
| D5 | A recalibration kept stale lower bits, an | Serious  | 10000 is loaded at every start and abort,    |
|    | abort left trial bits set, en high at     |          | start on the level of en with calibration    |
|    | reset never started, cal_req during       |          | pending, cal_req during calibration restarts |
|    | calibration was undefined                 |          |                                              |
+----+-------------------------------------------+----------+----------------------------------------------+
| D6 | Cr matched the drawn MIM only, not the    | Serious  | C1, C2 and Cr are effective capacitances     |
|    | wells, gates and 1 pF converter on the    |          | including every load, and every bench loads  |
|    | filter nodes, so fc was 7% low, Q 0.77    |          | OUT with 1 pF                                |
+----+-------------------------------------------+----------+----------------------------------------------+
| D7 | The CPU budget was half the real cost,    | Serious  | The top, thd and wake benches stop their     |
|    | with thd the longest run                  |          | clock at 8.2 ms, the engine holds its code   |
|    |                                           |          | without a clock                              |
+----+-------------------------------------------+----------+----------------------------------------------+
| D8 | The phase margin estimate used the mirror | Minor    | About 65 degrees is expected from the outer  |
|    | poles, not the outer loop through both    |          | loop, measured at code 0 and code 31         |
|    | integrators                               |          |                                              |
+----+-------------------------------------------+----------+----------------------------------------------+
| D9 | The noise estimate left out OTA2's        | Minor    | The estimate is about 85 uVrms of white      |
|    | band-pass path to OUT                     |          | noise, still far under the limit             |
+----+-------------------------------------------+----------+----------------------------------------------+

The findings on the first whole circuit are listed below in the same form.

+----+-------------------------------------------+----------+----------------------------------------------+
| ID | Failing case                              | Severity | Fix                                          |
+====+===========================================+==========+==============================================+
| R1 | The search keeps the highest code read as | Minor    | The step segment is 22 units and the         |
|    | "Gm too low", and k = 12/15 put the       |          | threshold 17 (k = 0.773), which moves the    |
|    | effective target near 155 to 161 Hz, so   |          | target about 3.5 % down. The calibrated      |
|    | tt landed at code 13 (155.3 Hz) where     |          | codes are now 12, 17 and 7                   |
|    | code 12 gives 151.4 Hz, and ff_hot at     |          |                                              |
|    | code 9 (160.1 Hz) with the extracted OTA  |          |                                              |
+----+-------------------------------------------+----------+----------------------------------------------+
| R2 | One code moves VC by about 1.1 mV at the  | Serious  | The offset is measured over 30 seeds: mean   |
|    | strobe, the comparator's margin at ff_hot |          | 0.15 mV, sigma 0.33 mV, so mean plus three   |
|    | was under 0.5 mV, and its offset sigma    |          | sigma is 1.13 mV against half a code         |
|    | was only an estimate (0.43 mV)            |          | (0.55 mV). Three larger comparators raised   |
|    |                                           |          | the kick-driven offset as much as they cut   |
|    |                                           |          | the random one, so the 40/3 pair is kept and |
|    |                                           |          | the row stays open                           |
+----+-------------------------------------------+----------+----------------------------------------------+
| R3 | From discharged nodes OUT reaches 0.9 V   | Minor    | None needed in the circuit. The wake bench   |
|    | only about 5 ms after enable, and no      |          | also prints the time for OUT to come within  |
|    | bench recorded how OUT recovers after a   |          | 1 mV of its final level                      |
|    | power-down with the code held             |          |                                              |
+----+-------------------------------------------+----------+----------------------------------------------+
| R4 | Power was a row at tt alone, ff_hot drew  | Minor    | A stretch row prints the power at every      |
|    | 0.78 uW, and code 31 was never measured   |          | corner, and the power at code 31 was         |
|    |                                           |          | measured once at 1.8 V and 1.98 V            |
+----+-------------------------------------------+----------+----------------------------------------------+
| R5 | The design failure notes had sections 2.5 | Minor    | The notes are in order                       |
|    | to 2.7 after section 4                    |          |                                              |
+----+-------------------------------------------+----------+----------------------------------------------+

The findings of the second review are listed below in the same form.

+-----+------------------------------------------+----------+----------------------------------------------+
| ID  | Failing case                             | Severity | Fix                                          |
+=====+==========================================+==========+==============================================+
| R6  | At ff, 0 C, 1.98 V the cutoff was        | Serious  | Counted integration window, so the replica's |
|     | 155.3 Hz (code 8) with the passives low  |          | lag no longer spreads the target, and k set  |
|     | and 144.4 Hz (code 15) with them high    |          | again from the top testbench's strobes       |
+-----+------------------------------------------+----------+----------------------------------------------+
| R7  | The comparator's latch had no NMOS       | Serious  | A StrongARM latch (NMOS pair, NMOS and PMOS  |
|     | cross-coupled pair, so it was not a      |          | cross-coupled pairs, precharge, clocked      |
|     | StrongARM latch                          |          | tail) behind a two-stage preamplifier with   |
|     |                                          |          | output offset storage                        |
+-----+------------------------------------------+----------+----------------------------------------------+
| R8  | The engine's leakage was reported only   | Minor    | The flow reads it at tt_025C_1v80 with the   |
|     | at the flow's slow and fast corners      |          | clock stopped, and the datasheet adds it to  |
|     |                                          |          | the power at tt                              |
+-----+------------------------------------------+----------+----------------------------------------------+
| R9  | Power-down was unmeasured                | Minor    | The wake testbench averages the supply       |
|     |                                          |          | current with en low and the code held        |
+-----+------------------------------------------+----------+----------------------------------------------+
| R10 | The comparator's SR latch could power up | Serious  | OUT is held low while EN is low, so the      |
|     | at mid-supply and draw 56 uA at ff_hot   |          | latch starts in a known state                |
+-----+------------------------------------------+----------+----------------------------------------------+
| R11 | At enable the input jumps 43 mV through  | Minor    | Recorded, for the high-pass section that     |
|     | its 10 kOhm source, and 11 mV at the     |          | follows                                      |
|     | second trial code                        |          |                                              |
+-----+------------------------------------------+----------+----------------------------------------------+
| R12 | The model bench imported the ngspice     | Minor    | The runner, the bench environment and the    |
|     | runner and deck pieces from the noise    |          | shared deck pieces are a module of their own |
|     | bench                                    |          | (``nasbiquad/spice_run.py``)                 |
+-----+------------------------------------------+----------+----------------------------------------------+
| R13 | One wrong first decision cost two codes  | Serious  | The counted window removes the mirror's part |
|     | at ss_cold: 4 of 10 seeds ended at code  |          | of the history (the DAC line's part stays,   |
|     | 15 (-5 to -7 %)                          |          | section 8 of the front-end note), and the    |
|     |                                          |          | search is redundant (moves of 6, 4, 2, 2, 1  |
|     |                                          |          | and a last trial that keeps its code or the  |
|     |                                          |          | one below), within 8 ms                      |
+-----+------------------------------------------+----------+----------------------------------------------+
| F3  | A 4 ms sequence (s = 12, b = 3, m = 7)   | Serious  | The frame keeps 32 settle cycles, b = 6 and  |
|     | does not close: lag spread 2.6 %, half a |          | m = 10, and the 4 ms stretch row stays       |
|     | code 0.24 mV under noise and offset      |          | printed and missed                           |
+-----+------------------------------------------+----------+----------------------------------------------+

3 Coverage
----------

The table names the test or run of this release that covers each finding, and
the work still to come. Every run simulates the extracted OTA with the other
cells as schematics and is part of ``signoff run signoff/nasbiquad.toml`` at
tt, ss_cold and ff_hot, unless the table says otherwise. The crossings are
run outside CI by ``make crossings`` and are recorded in the crossings note.

+----+------------------------------------------------+-----------------------------------------------+
| ID | Covered now                                    | Still to come                                 |
+====+================================================+===============================================+
| D1 | comparator_taps: the comparator through the    | none                                          |
|    | real ladder taps at +1 mV and -1 mV, with the  |                                               |
|    | kickback dip on VTH and VC, at every corner    |                                               |
|    | and at both crossings; comparator_offset over  |                                               |
|    | 30 seeds; code_in_range: top's code off both   |                                               |
|    | ends of the DAC                                |                                               |
+----+------------------------------------------------+-----------------------------------------------+
| D2 | top starts from discharged nodes (supplies,    | none                                          |
|    | taps and capacitors at 0 V) at every corner    |                                               |
|    | and at both crossings; integrator_step with a  |                                               |
|    | 5 mV offset in the replica's input;            |                                               |
|    | cutoff_sigma over 30 seeds at tt               |                                               |
+----+------------------------------------------------+-----------------------------------------------+
| D3 | No node is held, so there is nothing to droop; | none                                          |
|    | top at ff_hot (70 C) and at the fast, hot,     |                                               |
|    | low-supply crossing                            |                                               |
+----+------------------------------------------------+-----------------------------------------------+
| D4 | ota_gm: Gm against tail current at tt, ss_cold | none                                          |
|    | and ff_hot on the extracted OTA; dac_range:    |                                               |
|    | tail at codes 0, 12 and 31; code_in_range at   |                                               |
|    | every corner; top's code at both crossings     |                                               |
+----+------------------------------------------------+-----------------------------------------------+
| D5 | engine_bench (Verilator, no corners): stale    | none                                          |
|    | code, abort, en high at reset, cal_req during  |                                               |
|    | calibration, stopped clock, true codes 00000   |                                               |
|    | and 11111; engine_reset (Icarus): no output    |                                               |
|    | unknown after a reset with unknown inputs      |                                               |
+----+------------------------------------------------+-----------------------------------------------+
| D6 | top, thd, noise and pm all load OUT with 1 pF; | none                                          |
|    | top prints Q from the same fit as the cutoff;  |                                               |
|    | model: C1 and C2 with every port of the OTAs   |                                               |
|    | and the load, against the transistors at every |                                               |
|    | corner                                         |                                               |
+----+------------------------------------------------+-----------------------------------------------+
| D7 | top, thd and wake stop their clock at 8.2 ms;  | none                                          |
|    | engine_bench holds the code with the clock     |                                               |
|    | stopped; CI prints the ngspice time of every   |                                               |
|    | bench run                                      |                                               |
+----+------------------------------------------------+-----------------------------------------------+
| D8 | pm: Tian probe in each filter OTA's feedback   | none                                          |
|    | wire at code 0 and code 31, on the extracted   |                                               |
|    | OTA                                            |                                               |
+----+------------------------------------------------+-----------------------------------------------+
| D9 | noise: .noise at the calibrated code, 0.5 to   | none                                          |
|    | 250 Hz, at 27 C and 70 C; model: each OTA's    |                                               |
|    | .noise through its own path to OUT, and the    |                                               |
|    | noise in bands from ``make model-records``     |                                               |
+----+------------------------------------------------+-----------------------------------------------+
| R1 | cutoff_centred: top's cutoff within 150 Hz and | none                                          |
|    | 3 % at every corner; ``make fc-code``: the     |                                               |
|    | cutoff at every code at the three corners;     |                                               |
|    | top prints VC - VTH at every strobe            |                                               |
+----+------------------------------------------------+-----------------------------------------------+
| R2 | comparator_offset: 30 seeds at each corner,    | none                                          |
|    | met with the offset-cancelled comparator (R7); |                                               |
|    | comparator_taps at reltol = 1e-4               |                                               |
+----+------------------------------------------------+-----------------------------------------------+
| R3 | wake: out_settle_ms, the stretch row           | a record that runs until OUT settles: the     |
|    | wake_out_settling, at every corner             | wake record ends 5 ms after the wake, so its  |
|    |                                                | figure reads short; the stretch row is missed |
|    |                                                | at tt and ff_hot                              |
+----+------------------------------------------------+-----------------------------------------------+
| R4 | power_corners: the stretch row on top's power  | none                                          |
|    | at every corner; ``make power-code31`` once at |                                               |
|    | tt and ff_hot                                  |                                               |
+----+------------------------------------------------+-----------------------------------------------+
| R5 | The design failure notes are numbered in order | none                                          |
+----+------------------------------------------------+-----------------------------------------------+

The findings of the second review are covered as follows.

+-----+-----------------------------------------------+----------------------------------------------+
| ID  | Covered now                                   | Still to come                                |
+=====+===============================================+==============================================+
| R6  | ``make sweep``: top at 40 corners (tt, ss,    | none                                         |
|     | ff, sf, fs, passives low and high, 1.62 and   |                                              |
|     | 1.98 V, 0 and 70 C), both R6 corners among    |                                              |
|     | them, every cutoff within 150 Hz and 3 %;     |                                              |
|     | ``make crossings``: the block benches at both |                                              |
|     | R6 corners (crossings note)                   |                                              |
+-----+-----------------------------------------------+----------------------------------------------+
| R7  | comparator_offset: 30 seeds at tt, ss_cold    | none                                         |
|     | and ff_hot against half a code (0.34 mV);     |                                              |
|     | comparator_taps: +1 and -1 mV at every corner |                                              |
+-----+-----------------------------------------------+----------------------------------------------+
| R8  | engine_flow prints ``leakage_tt_nw`` at       | none                                         |
|     | tt_025C_1v80 with the clock stopped, and the  |                                              |
|     | datasheet adds it to the power at tt          |                                              |
+-----+-----------------------------------------------+----------------------------------------------+
| R9  | power_down: wake with en low and the code     | none                                         |
|     | held, at most 0.1 uW at tt, and               |                                              |
|     | power_down_corners at every corner            |                                              |
+-----+-----------------------------------------------+----------------------------------------------+
| R10 | comparator_taps: OUT with EN low              | none                                         |
|     | (``out_en_low``) and the comparator's current |                                              |
|     | (``off_na``); power_down at every corner, and |                                              |
|     | power_code31 no longer strobes to set the     |                                              |
|     | latch                                         |                                              |
+-----+-----------------------------------------------+----------------------------------------------+
| R11 | top prints ``kick_enable_mv`` and             | the high-pass section's restore              |
|     | ``kick_trial_mv`` at every corner             |                                              |
+-----+-----------------------------------------------+----------------------------------------------+
| R12 | The model and noise benches import            | none                                         |
|     | ``nasbiquad/spice_run.py``; the decks of both |                                              |
|     | were compared byte for byte before and after  |                                              |
|     | the move                                      |                                              |
+-----+-----------------------------------------------+----------------------------------------------+
| R13 | ``make seeds``: top over 10 seeds at ss_cold  | none                                         |
|     | and ff_hot with the share within 3 %;         |                                              |
|     | engine_bench: every need from -1 to 33 codes  |                                              |
|     | with wrong decisions injected in each trial;  |                                              |
|     | model: share of draws within 3 % at each      |                                              |
|     | corner                                        |                                              |
+-----+-----------------------------------------------+----------------------------------------------+
| F3  | calibration_time_stretch printed and missed;  | none                                         |
|     | lag_loss: integrator_step at every corner,    |                                              |
|     | at most 1 %                                   |                                              |
+-----+-----------------------------------------------+----------------------------------------------+
