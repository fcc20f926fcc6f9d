=========================
Design review of the plan
=========================

The plan of the slice was reviewed against the specification before any
design work, and a second review of the plan added two cases. The table
below holds each finding with its failing case, its severity, the fix that
the design carries or the reason for none, and the test or run that covers
it. A covering test marked pending is built with the part that it guards,
and is listed in ``signoff/pending`` until then.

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
       both output levels). Rows ``driver_pullup`` and ``driver_pulldown``
       pending until the model bench measures the trained driver.
   * - 3
     - 64 codes held to 3.5 ps at ss reach only 69 to 97 ps at ff_cold, so a
       bit 15 ps ahead of the strobe is sampled 0.2 UI off centre.
     - serious
     - 128 codes, step at most 3.5 ps at ss with wire 1 and 2, range at
       least 140 ps at ff_cold.
     - ``benches/blocks/deskew_bench.py`` per corner. Rows ``deskew_step``,
       ``deskew_range``, ``deskew_monotonic`` and their wire 2 rows, and the
       model case at ff with 20 ps skews, pending.
   * - 4
     - Word alignment before the sampling point is trained locks on noise or
       one bit off, and deskew then moves the sample one UI.
     - fatal
     - Coarse per-bit eye search with a 1100 pattern comes first, then
       alignment, PRBS deskew, Vref, fine deskew and the FIFO offset.
     - Pending: logic bench cases on tt, ss and ff model parameters with
       20 ps skews, rows ``prbs_errors`` and ``latency_retrain``.
   * - 5
     - A deskew jump from code 63 to 20 under a running strobe leaves a runt
       phase in the slicers and a missed divider edge.
     - serious
     - Every code moves one step per word clock while DQS runs.
     - ``benches/blocks/deskew_bench.py`` steps the code under a running
       clock and counts the output edges. The logic bench assertion on
       every code change is pending with the logic.
   * - 6
     - Eight retrainings of a deterministic model give identical results,
       so the latency check cannot fail.
     - serious
     - Each retraining differs in starting codes, preamble phase, noise and
       jitter seeds and strobe-path delay. The FIFO offset keeps 250 ps.
     - Pending with the model and logic: rows ``latency_retrain``,
       ``fifo_margin``, goal ``latency_spread_cycles`` and the planted
       FIFO-offset fault.
   * - 7
     - With d0 retimed on ck270 and d3 on ck180 the gearbox may switch only
       in a 95 ps slot, while flip-flop clock-to-Q moves 80 to 90 ps.
     - serious
     - All four bits are captured on one phase and shifted inside the
       serialiser, which leaves a 400 ps window.
     - ``benches/blocks/serialiser_bench.py`` moves the data edge across the
       window. Rows ``flow_slack_slow`` and ``flow_slack_fast`` pending
       with the flow.
   * - 8
     - A 64-fin strobe input pair gives 3 to 4.5 ps of duty-cycle error
       sigma at a 2 to 3 mV/ps crossing slope.
     - minor
     - strobe_rx input pair sized for 2 mV offset sigma, about 1.5 ps of
       duty-cycle error.
     - Pending: the slicer mismatch bench, which also prints the strobe
       duty-cycle spread, and the model's timing-margin row.
   * - 9
     - The wire 2 rows, logic, flow and faults bring a whole run to about
       175 CPU minutes.
     - minor
     - A budget for every bench, and the crosstalk run as its own bench at
       tt and ss_cold.
     - The CI run time recorded in the datasheet, pending until every bench
       exists.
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
       levels). Rows ``driver_pullup`` and ``driver_pulldown`` pending with
       the model bench.
   * - 11
     - Codes trained at 0.665 V and then run at 0.735 V move the sampling
       clock by about 20 ps through the strobe path and the deskew line,
       while the data passes only the CTLE.
     - serious
     - Not built yet. The plan gives no drift limit at which to retrain.
     - Pending: a run that trains at one supply and temperature, holds the
       codes, and checks errors and margin at the other extremes of the
       same process, with the drift that needs retraining stated.
