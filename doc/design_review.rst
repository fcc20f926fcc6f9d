=========================
Design review of the plan
=========================

The plan of the slice was reviewed against the specification before any
design work, and a second review of the plan added two cases (rows 1 to
11). The first transistor lane was reviewed after it landed (rows 12 to
15), and the plan for the logic, the model and the remaining benches
before they were built (rows 16 to 20). The logic, the model and the
corners were reviewed after the third landing (rows 21 to 26), and the plan
that they changed was read again (rows 27 to 33). The table
below holds each finding with its failing case, its severity, the fix that
the design carries or the reason for none, and the test or run that covers
it. Each figure of a covering run names the run that gave it, most of
them the CI run of 1b8a397. An item whose figure is still missed is listed
in ``signoff/pending`` with its reason.

.. list-table:: Findings and their covering tests
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_cold, PRBS7, 5 dB line alone, stub 10 mm from the RX pad: eye of
       51 to 68 mV over 0.5 UI by hand estimate, against the 70 mV row.
     - fatal
     - Loss set pad to pad with the stub 5 mm from the RX pad and a stated
       roughness, a CTLE of about 5 dB peaking per bit, eye budget 85 mV.
     - ``tests/test_channel.py`` (fitted pulse response against an FFT of
       S21 within 2 % of the peak, 5.0 dB at 4 GHz) and row ``eye_slow`` of
       the transistor lane at ss_hot and ss_cold.
   * - 2
     - Five binary legs give 3.8 to 5.2 % steps at ff, and the pull-down
       inherits the replica error, reaching 45.4 ohm.
     - serious
     - Six binary legs, series resistor at least 80 % of each leg, chopped
       SAR rounded to half a code.
     - ``benches/blocks/driver_bench.py`` (resistance against every code at
       both output levels), and rows ``driver_pullup`` and
       ``driver_pulldown`` of the model bench, which measures the transistor
       driver at the trained codes.
   * - 3
     - 64 codes held to 3.5 ps at ss reach only 69 to 97 ps at ff_cold, so a
       bit 15 ps ahead of the strobe is sampled 0.2 UI off centre.
     - serious
     - 128 codes, step at most 3.5 ps at ss with wire 1 and 2, range at
       least 140 ps at ff_cold.
     - The ``deskew`` sign-off bench (``benches/deskew_line.py``) at every
       corner with wire 1 and 2, rows ``deskew_step``, ``deskew_range``,
       ``deskew_monotonic``, ``deskew_step_wire2`` and
       ``deskew_range_wire2``. Logic bench case ``train_ff_cold_first_eye``
       at ff_cold parameters.
   * - 4
     - Word alignment before the sampling point is trained locks on noise or
       one bit off, and deskew then moves the sample one UI.
     - fatal
     - Coarse per-bit eye search with a 1100 pattern comes first, then
       alignment, PRBS deskew, Vref, fine deskew and the FIFO offset.
     - Logic bench (``benches/logic/bench.py``) cases ``train_tt``,
       ``train_ss_cold`` and ``train_ff_cold``, which train the RTL on the
       model at each corner's parameters with skews of up to 20 ps, and
       rows ``prbs_errors`` and ``latency_retrain`` of the model and lane
       benches.
   * - 5
     - A deskew jump from code 63 to 20 under a running strobe leaves a runt
       phase in the slicers and a missed divider edge.
     - serious
     - Every code moves one step per word clock while DQS runs.
     - The ``deskew`` sign-off bench steps the code by one and in jumps
       under a running clock and counts the output edges at every corner
       (``benches/blocks/deskew_bench.py`` does the same for the block). The
       logic bench's cocotb monitor
       fails any training case in which a deskew code moves by more than one
       step in one word clock while DQS runs.
   * - 6
     - Eight retrainings of a deterministic model give identical results,
       so the latency check cannot fail.
     - serious
     - Each retraining differs in starting codes, preamble phase, noise and
       jitter seeds and strobe-path delay. The FIFO offset keeps 250 ps.
     - Logic bench case ``retrain`` (eight retrainings with different
       starting codes, preamble phase, seeds and strobe delay over 35 ps),
       the model bench's eight retrainings with rows ``latency_retrain`` and
       ``fifo_margin``. Goal ``latency_spread_cycles``. The planted fault
       ``fifo_read_offset`` sets every read offset one word off, and the
       logic bench's row ``logic_failures`` catches it.
   * - 7
     - With d0 retimed on ck270 and d3 on ck180 the gearbox may switch only
       in a 95 ps slot, while flip-flop clock-to-Q moves 80 to 90 ps.
     - serious
     - All four bits are captured on one phase and shifted inside the
       serialiser, which leaves a 400 ps window.
     - ``benches/blocks/serialiser_bench.py`` moves the data edge across the
       window, and the planted fault ``serialiser_capture_phase`` (d3 taken
       on ck180) fails that bench's 400 ps budget at ss_cold. The flow's
       SDC states the window as output delays of ``tx_nibble``, held by
       rows ``flow_slack_slow`` and ``flow_slack_fast`` of the ``flow``
       bench.
   * - 8
     - A 64-fin strobe input pair gives 3 to 4.5 ps of duty-cycle error
       sigma at a 2 to 3 mV/ps crossing slope.
     - minor
     - strobe_rx input pair sized for 2 mV offset sigma, about 1.5 ps of
       duty-cycle error.
     - The ``slicer`` mismatch bench (``benches/mismatch.py``, 64 fixed
       seeds) prints the strobe receiver's duty-cycle error sigma at every
       corner. The model draws each slice's duty-cycle error and offsets
       from those sigmas, so the model bench's ``timing_margin`` row
       includes them.
   * - 9
     - The wire 2 rows, logic, flow and faults bring a whole run to about
       175 CPU minutes.
     - minor
     - A budget for every bench, and the crosstalk run as its own bench at
       tt and ss_cold.
     - The CI run time and every bench's CPU time in the README, from the
       CI run of 1b8a397 (finding 25).
   * - 10
     - Pull-down calibration with RZQ still on the zq pin balances only when
       the pull-down conductance is zero, so the search ends at the lowest
       code and the driver reads about 104 ohm. A model that calibrates
       against its own table hides it.
     - fatal
     - zq_replica calibrates the pull-down against a second pull-up replica
       slice on an internal node, away from RZQ. The lane bench takes its
       driver codes from SAR runs of the transistor zq_replica.
     - ``benches/blocks/zq_replica_bench.py`` (SAR on transistor runs for
       both phases and both chop settings, then the driver at its output
       levels). The model takes every zq answer from transistor runs of
       zq_replica with RZQ attached, the RTL calibrates on them, and the
       model bench measures the transistor driver at the trained codes
       (rows ``driver_pullup`` and ``driver_pulldown``). Logic bench cases
       ``zq_rzq_open`` and ``zq_rzq_short`` hold the fail flag and error
       code.
   * - 11
     - Codes trained at 0.665 V and then run at 0.735 V move the sampling
       clock by about 20 ps through the strobe path and the deskew line,
       while the data passes only the CTLE.
     - serious
     - The drift run states the change at which the slice must retrain,
       and the tracking step re-centres within a quarter UI below it.
     - The ``drift`` bench at ss_cold and ff_hot (rows ``drift_latency`` and
       ``drift_tracked_margin``) and ``make drift`` at ss, tt and ff (note
       on the drift after training).
   * - 12
     - The deskew delay at code 64 moves by about 36 ps between 0.665 V
       and 0.735 V at ss_cold, a quarter of a UI that the data path does
       not share, and the first lane centred each bit near the middle of
       the line.
     - serious
     - Training centres each bit on the earliest eye whose two edges the
       line reaches, and a tracking step re-centres each bit within a
       quarter UI without touching the word alignment or the FIFO offset.
     - Logic bench cases ``train_ff_cold_first_eye`` (the earliest eye
       starts below code 0) and ``track`` (re-centring after the eighth
       retraining, latency unchanged), ``drift_track``,
       ``drift_beyond_window`` and ``drift_next_eye``. The drift run
       (``drift`` bench and ``make drift``) states the drift in ps per 10 mV
       and per 10 degrees and the change at which the slice must retrain.
   * - 13
     - The eye over 0.5 UI is smallest at ff_hot (57.9 mV), and each
       StrongARM kicks the 1.05 kohm CTLE outputs by 29 to 43 mV
       differential within 20 ps of every sampling edge at tt.
     - serious
     - A clocked dummy pair neutralises each slicer's kick, the slicer
       buffers its own clock, and the CTLE output falls to 375 ohm. The
       ff_hot eye was small because training centred on the middle of an
       eye that the weaker CTLE peaking at ff leaves asymmetric (note on
       the eye at the fast corner).
     - ``benches/blocks/ctle_load_bench.py`` (CTLE loaded by both clocked
       slicers, differential kick at either sampling instant at the five
       corners) and the lane bench's eye at the five corners (row
       ``eye_slow`` at the slow corners).
   * - 14
     - The transistor lane costs 4.9 CPU s a bit alone and 7.3 in CI, and
       CI took 35 minutes with the lane bench alone.
     - serious
     - KLU, probe-only saves and a 2 ps step ceiling (1.5 ps at ff_cold),
       serialiser, demux and vref_dac redrawn with fewer transistors, and
       training moved to the model, so the lane bench runs the lane once
       with no pilot run.
     - The lane bench prints its CPU s a simulated bit and every bench its
       CPU minutes, listed a corner in the README. The target of 3 CPU s a
       bit is a benchmark figure, listed in ``signoff/pending`` while it is
       missed.
   * - 15
     - The first lane bench paired the fifth input rise with the fifth
       output rise, and at ss_cold every deskew code read one strobe period
       short.
     - minor
     - The characterisation pairs edges by index from rest, as the deskew
       block bench does.
     - ``tests/test_model_characterise.py``
       (``test_pairing_from_rest_holds_a_delay_longer_than_a_period`` and
       the lost, extra and early edge cases).
   * - 16
     - At ss_cold the 70 mV row tolerates about 3.3 ps of centring error,
       and a strobe-to-data delay built from separate block runs lands
       several ps off. No row checks where the lane samples.
     - serious
     - The lane's bit carries no skew in the model, the strobe-to-data
       timing comes from one run with pad-shaped waveforms, and the lane
       bench prints the transistor eye centre against the trained sampling
       instant (design target 2 ps at ss_cold).
     - The lane bench's ``eye_centre_error_ps`` at the five corners, and the
       logic bench's model eye centre for every pin of each training case.
   * - 17
     - A line of 1.2 UI at ff_cold holds both edges of one eye for only a
       quarter of all skews, and centring on the visible part of an eye
       lands up to 25 ps late.
     - serious
     - 256 binary codes, step at most 3.5 ps at ss and range at least 250
       ps at ff_cold, and training on the earliest eye whose two edges the
       line reaches.
     - ``benches/blocks/deskew_bench.py`` at ss_cold and ff_cold (note on the
       deskew carry step) and logic bench case ``train_ff_cold_first_eye``.
       Rows ``deskew_step``, ``deskew_range`` and ``deskew_monotonic`` and
       their wire 2 rows in the ``deskew`` sign-off bench.
   * - 18
     - A model without kickback reads the eye 17 to 55 % high against the
       transistor lane at tt.
     - serious
     - Kickback held to at most 10 mV differential at either sampling
       instant (finding 13), and the CTLE characterised with both slicers
       clocked as its load, so that what remains enters the model.
     - ``benches/blocks/ctle_load_bench.py`` and rows ``model_eye_height``
       and ``model_eye_width`` of the lane bench, which names the eye
       height it compares.
   * - 19
     - A characterisation at the first lane's pace, repeated by every bench
       that trains, would not fit in CI.
     - serious
     - Operating points under ``alter`` for the static quantities, a few
       transient runs for the comparator, one stepped transient for the
       deskew codes, at most 3 CPU minutes a corner.
     - The model and lane benches print ``characterisation_cpu_minutes`` at
       every corner, listed in the README. In the CI run of 1b8a397 it was at
       most 2.68 CPU minutes at wire 1 and 2.44 at wire 2 (ff_cold).
   * - 20
     - Reading the FIFO one word late keeps the latency spread at zero and
       passes the checks wherever the latency is below 4 ns.
     - minor
     - The logic bench holds the absolute word-clock count against the
       latency that the design states (5 word clocks).
     - Logic bench training and retraining cases (each fails on a latency
       other than 5 word clocks) and the model bench's
       ``latency_word_clocks``. The planted fault ``fifo_read_offset`` is
       caught by the logic bench (25 of 29 cases failed in the CI run of
       1b8a397).
   * - 21
     - Yosys maps ``dq_slice`` to 19,010 generic cells, 9,040 of them in
       eight copies of ``deskew_search``, and the kit's flow of that logic
       takes 116 CPU minutes (41 of wall time) with four threads, more than
       CI can hold beside the benches.
     - fatal
     - One eye-search engine for the byte (``rtl/eye_search.sv``), the
       byte's PRBS errors in one counter, and receive words written into
       the FIFO unaligned. The logic maps to 10,977 generic cells on commit
       1b8a397.
     - ``make synth`` (cell count, in the README). The logic bench prints
       the word clocks of every training (train_tt 5,917 against the 6,570
       allowed in the CI run of 1b8a397, model with the logic in
       Icarus). One flow run end to end is recorded in the note on the
       cost of the flow bench. The ``flow`` bench of the sign-off holds rows
       ``flow_slack_slow``, ``flow_slack_fast`` and ``flow_violations``,
       met in the CI run of 1b8a397 (+15.01 ps of setup slack at the slow
       corner, +20.30 ps of hold slack at the fast one, kit's standard
       cells) in 67.3 CPU minutes, pending (``signoff/pending``, row
       ``flow_cost``). The planted fault ``handoff_window_end`` is caught
       by the flow up to the clock tree (``make flow-tree``): -228.31 ps
       of setup slack at the slow corner against +15.57 ps on the clean
       copy in that run. In the CI run of 8283970 the clean copy had
       missed setup by 8.79 ps, and the run ended SIGNOFF FAIL (note on
       the transmit toggle's timing).
   * - 22
     - Both neighbours on their own PRBS7 streams close the ss_cold eye over
       0.5 UI (-64.6 mV, 0.329 UI wide), while every margin holds them
       quiet.
     - serious
     - 800 fF times cscale between adjacent DQ RX pads (``Crx_c01`` and
       ``Crx_c12`` in both lane top files), the same capacitors in the
       model's channel (``rx_coupling``). The model bench prints its timing
       margin and eye height with the neighbours quiet and with both
       switching (``timing_margin_xtalk_ui``, ``eye_height_xtalk_mv``), and
       the crosstalk bench the model's width against the transistor lane's
       (``model_eye_width_ui``, ``model_width_error_pct``).
     - Row ``xtalk_eye_width`` of the ``xtalk`` bench, met in the CI run of
       8283970 at tt (0.696 UI) and ss_cold (0.649 UI), schematic
       transistors. In the same run the model bench's smallest timing margin
       was 0.306 to 0.361 UI with the neighbours quiet and 0.162 to
       0.227 UI with both switching. The smallest, 0.162 UI at ff_cold, is
       held by no row. ``tests/test_lane_xtalk.py`` and
       ``tests/test_model_neighbours.py``.
   * - 23
     - A whole supply or temperature step moves the clock 29 to 48 ps, and
       one quarter-UI tracking step leaves 0.174 UI at ss_cold.
     - serious
     - Tracking in passes of at most a quarter of the eye, repeated until no
       edge lies at the end of its window, with retraining requested only
       by the causes of findings 29 and 30.
     - Rows ``drift_latency`` and ``drift_tracked_margin`` of the drift
       bench at ss_cold and ff_hot. Logic bench case drift_beyond_window,
       which held the rule of the first plan (tracking ending in 0xd8) and
       now holds this one: a 45 ps step followed in at least two passes with
       the latency and the FIFO offsets unchanged.
   * - 24
     - The model's 1.0 ps rms of jitter leaves out the clock path's supply
       sensitivity of 4 to 6 ps for every 10 mV.
     - serious
     - The model bench measures the clock path's supply sensitivity at each
       bit's trained code (strobe path and deskew line at VDD less and plus
       10 mV, schematic transistors), and the model adds a dual-Dirac term of
       plus and minus the sensitivity times 10 mV peak beside the 1.0 ps rms
       random jitter. The drift bench takes the sensitivity from its four
       conditions.
     - ``tests/test_supply_jitter.py`` and ``tests/test_clock_supply.py``,
       and row ``timing_margin`` of the model bench, which holds the term.
       In the CI run of 1b8a397 the pins' sensitivities were 4.25 to
       7.20 ps per 10 mV at wire 1 and the smallest margin 0.306 UI
       (ss_cold).
   * - 25
     - The CI run takes 75 of its 120 minutes, 46 % of it in the deskew
       sign-off bench (20 to 25 CPU minutes a run, ten runs).
     - serious
     - The deskew bench within 8 CPU minutes a run with its steps within
       0.1 ps of the 1 ps-step reference, and the whole CI within 50 minutes
       before the flow bench joins it. The deskew bench runs at a 1.25 ps
       step ceiling, the lane, model and crosstalk benches of a corner share
       one characterisation, and the logic bench runs four simulations at a
       time.
     - The README's CPU table from the CI run, and the note on the deskew
       line bench (agreement with the reference at ss_cold and ff_cold, and
       three recorded attempts at its CPU time). In the CI run of 1b8a397
       the deskew bench took 8.9 to 10.3 CPU minutes a run and the whole
       CI 55.5 minutes with the flow bench and four faults, both
       pending (``signoff/pending``, row ``bench_cpu``).
   * - 26
     - The transistor eye centre lies 5.37 ps after the trained instant at
       tt and ss_cold, against the design target of 2 ps.
     - minor
     - The centre rounds a half code up, and an eye that spans the carry
       into bit 6 by at least six codes on each side is centred one code
       higher (``rtl/eye_search.sv``). Three attempts and the residual that
       the logic cannot remove, the model's strobe-to-data timing against
       the transistor lane, are recorded in the note on the logic's
       centring residual.
     - The lane bench's ``eye_centre_error_ps``: 3.42 ps at ss_cold in the
       CI run of 1b8a397 (schematic transistors), still above 2 ps, so the
       item stays pending (``signoff/pending``, row
       ``eye_centre_ss_cold``).
   * - 27
     - A common sweep with one word a code misplaces the edges by up to
       3 codes, and in 15 % of start phases a bit samples more than 1.1 ps
       early.
     - serious
     - The fast common sweep only locates each eye. The edges come from
       common sweeps with the 16-word dwell from 8 codes inside each
       located edge, in the two groups with the neighbours quiet.
     - Logic bench trainings at tt, ss_cold and ff_cold, whose codes lie
       within one code of those of the per-bit search (note on the
       eye-search engine), and the model and lane benches at every corner.
   * - 28
     - A window of a quarter eye about a centred code holds no edge, so a
       drift under a quarter eye is never seen.
     - serious
     - Each pass sweeps a quarter of the trained eye on both sides of each
       edge.
     - Logic bench case drift_under_quarter (12 ps at ss_cold, re-centred
       in one pass) and drift_track (20 ps at tt).
   * - 29
     - The early edge of a trained eye may lie an eighth of an eye above
       code 0, and a small drift takes it below code 0.
     - serious
     - Where an edge has left the line the centre comes from the other edge
       and the trained eye width, and retraining is requested only when the
       centre would leave the line (0xd7).
     - Logic bench case drift_edge_below_zero (a pin whose code 0 lies
       inside its eye after the drift, tracked to at least 0.2 UI).
   * - 30
     - From about 0.55 UI a held code lies in the next bit's eye, where the
       checker locks without an error, and the FIFO-margin condition can
       never fire.
     - serious
     - The aligned-word check follows every tracking and a failed check
       requests retraining (0xd6). The FIFO condition is dropped.
     - Logic bench cases drift_slip (0.6 UI at ss_cold) and drift_next_eye
       (105 ps at tt), both ending in 0xd6.
   * - 31
     - Capacitors at both ends of the line need compensation in the DRAM,
       and a controller pad both sends and receives.
     - serious
     - Capacitors between adjacent DQ RX pads only, none at the TX pads or
       on the strobe pair, chosen on the model against a capacitor from
       each neighbour's CTLE output into the bit's own CTLE reference
       node, which stayed below 0.58 UI (note on the lane crosstalk,
       sections 9 and 10). In the write direction the same capacitors sit
       at the controller's transmitting pads, and that direction has not
       been evaluated.
     - ``tests/test_lane_xtalk.py`` (both lane top files carry the
       model's capacitors and none at the TX pads or on the strobe pair)
       and ``tests/test_model_characterise.py`` (the data pads only), and
       row ``xtalk_eye_width`` as for finding 22.
   * - 32
     - 5 mV rms of supply noise integrated as a Gaussian to 1e-12 is 35 mV,
       the whole supply tolerance again.
     - minor
     - A bounded dual-Dirac term of plus and minus the sensitivity times
       10 mV peak, half weight on each side, printed by the model and drift
       benches as ``supply_noise_peak_mv``.
     - ``tests/test_supply_jitter.py`` and ``tests/test_clock_supply.py``,
       and the model bench's ``timing_margin``, as for finding 24. In the
       CI run of 1b8a397 the term took 0.036 to 0.056 UI from the smallest
       margin of each corner.
   * - 33
     - The bench budgets add up to about 47 minutes before the faults, and a
       supply-sensitivity run in every characterisation adds about
       2.6 CPU minutes to each of its 25 runs.
     - minor
     - The sensitivity in the model bench only, the drift bench from its own
       four conditions, and CI within 50 minutes without the flow.
     - The README's CPU table from the CI run of 1b8a397: the sensitivity
       took 0.62 to 1.65 CPU minutes a model bench run, and the
       characterisation at most 2.58. That run took 55.5 minutes with
       the flow and four faults, 41.5 of them for the bench runs, within
       the 70 with the flow and above the 50. No run without the flow was
       made, and the item stays pending (``signoff/pending``, row ``bench_cpu``).
   * - 34
     - PRBS_ERRORS read 32 word clocks after done, with no clear: 221 errors
       on an error-free link.
     - serious
     - A word counts only when it and the word before were sent as PRBS
       after training.
     - Logic bench cases ``prbs_after_training`` and ``prbs_from_mission``.
