.. ---------------------------------------------------------------------------
.. design_review.rst  findings against the plan and what covers them
.. ---------------------------------------------------------------------------

=======================
naichop design review
=======================

1 Findings
==========

Findings D1 to D11 come from the design review of the plan, made before any
design work. Cases R1 to R4 come from a second reading of the plan and the
specification, made without simulation. Each row gives the failing case, its
severity, the fix and the test or run that covers it, with whether that test
exists and what it has shown. Section 2 gives the runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - D1
     - One folded-cascode stage loaded by 220 kohm of feedback network has a
       DC loop gain near 20 (15 at fast_hot), so T/(1+T) is 0.94 to 0.96 and
       the lowest gain falls near 89 V/V.
     - Breaks gain_dc and gain_5k.
     - T/(1+T) counted in the gain budget, R2 re-centred near 210 kohm,
       T of 14 or more at fast_hot, output common mode sensed by gates.
     - The project's row t0_gain_dm (14 or more) and chain.gain_dc at every
       CI corner. Both benches exist.
   * - D2
     - Keeping a bit while the filter leads stops up to one LSB low, and
       detuning costs cos²φ of gain.
     - Breaks the gain rows at slow_cold and raises the offset.
     - A half-LSB unit per integrator, off while CAL is high, so the search
       ends at the nearest code.
     - chain gain rows and chain.code_error_lsb. The logic bench that places
       the zero-phase point across a code is not built yet (on the pending
       list).
   * - D3
     - With the strobe on a rising clock edge, the filtered quadrature output
       is read at a ripple peak, up to 0.9 LSB at fast_hot.
     - Breaks cal_code at fast_hot.
     - STROBE rises on the falling clock edge 135 degrees after a rising PH
       edge, near the ripple's zero crossing.
     - chain.q_ripple_lsb and chain.code_error_lsb at every CI corner.
   * - D4
     - Passive demodulators load node 1 differently while chopping and when
       frozen, so the chopped gain and any model built from AC blocks differ
       by 15 to 65 %.
     - Breaks gain_dc or model_gain.
     - Current-mode demodulators, so node 1 sees gates only in every
       analysis.
     - chain.gain_dc now; model.gain_error_pct when the model exists.
   * - D5
     - ±0.39 V per side at node 1 around 0.81 V does not fit an input pair at
       slow_cold.
     - Breaks the function rows and the calibration at slow_cold.
     - Node 1 at ±0.2 V per side around about 1.0 V, the factor of two taken
       in the demodulator.
     - chain.fullscale_error_pct at slow_cold. The crossing with res and cap
       low runs outside CI and has not been run yet.
   * - D6
     - Mid-rail switches sized at typical measure about 1.9 kohm at slow_cold.
     - Breaks the gain and the function at slow_cold.
     - Transmission gates whose nfet_01v8_lvt alone gives 200 ohm or less at
       slow_cold, with the input select merged into the chopper.
     - The project's row chop_in_ron (ron_n_ohm 200 ohm or less) at every
       CI corner; chop_in.ron_ohm printed beside it.
   * - D7
     - Grounded demodulator capacitors give a common-mode τ of 6.5 us and a
       start-up of about 22 us at slow_cold.
     - Breaks startup at slow_cold.
     - One floating MIM across each demodulator output pair.
     - startup.settle_us over OUTP/OUTN, the quadrature pair, node 1, the
       gain-stage outputs and VCM.
   * - D8
     - The spike leak was low by π/2, giving 34 to 41 uV of offset.
     - Breaks offset.
     - (2τ/T)·Vs of 25 uV or less, and at most 0.66 LSB of detuning.
     - offset.vos_uv, five mismatch samples at each CI corner.
   * - D9
     - The chain ran about 600 us and CI 16 to 49 minutes.
     - A time-out would fail rows.
     - Calibration goes straight into the full-scale readings, runs start from
       an operating point, the offset is read 65 us after DONE over whole chop
       periods, and the CPU cost is measured.
     - CPU seconds of every bench in the README; tests of the offset reader
       (tests/test_measure.py).
   * - D10
     - The offset before calibration was divided by the calibrated gain.
     - A printed figure 6 to 12 times too small.
     - The offset bench measures the gain at code 16 in the same run.
     - offset.gain_precal; reader tests with a known code-16 gain in both
       orders.
   * - D11
     - The centre-frequency extremes lie outside the CI corners and one of
       them needs code 31.1.
     - Costs margin at the crossings.
     - Typical tunes near code 12, transconductors with gm·R of 10 or more,
       both f0 extremes run as crossings.
     - chain at the two f0-extreme crossings, outside CI. Not run yet.
   * - R1
     - In the demodulator the upper current sources sit after the switches,
       so 1 % mismatch between them gives about 40 uV at the input.
     - Breaks offset under mismatch.
     - The upper sources are commutated too, so their mismatch becomes
       250 kHz ripple.
     - The project's row demod_offset: the demodulator alone, output offset
       within ±0.5 mV (5 uV at the input) over five mismatch samples at each
       CI corner; and offset.vos_uv. Both benches exist.
   * - R2
     - A temperature change after calibration detunes the band-pass. From
       -40 C to 85 C, cos²φ falls to about 0.72 and the gain to about 74 V/V;
       about 10 C is enough to miss 90 V/V from the worst tuned case.
     - Breaks the gain rows in use, unseen by benches that calibrate and
       measure at one temperature.
     - The datasheet tells the user to pulse RST_N after a temperature change
       of 10 C or more.
     - A run that calibrates at one temperature and measures at another is
       not built yet (on the pending list).
   * - R3
     - With the bridge at +5 mV during calibration, a select stuck on the
       bridge still finds the right code.
     - A broken input select passes the chain.
     - The chain holds the bridge at -5 mV during calibration, opposite to
       the calibration voltage, then reads -5 mV and +5 mV.
     - chain.cal_code and chain.gain_dc.
   * - R4
     - The offset bench had no calibrated gain of its own, so a mistuned
       sample could pass.
     - A mistuned mismatch sample reads low.
     - Every offset sample reads +5 mV after calibration and divides by the
       gain found there.
     - offset.vos_uv (with offset.gain_cal printed); reader tests.

2 Runs
======

The status column above comes from the whole `signoff run` that .ci/run
made on a clean clone of commit ab8a7bd, on the schematic with junction areas
and estimated wire loads, at typical, slow_cold and fast_hot; its figures
stand in the README's table of results. The CPU cost of D9 comes from a
single `signoff sim` of the chain at typical under /usr/bin/time. What the
runs showed, case by case:

- D1: t0_gain_dm 19.2, 23.6 and 15.5; gain_dc 100.81, 96.00 and 99.50 V/V.
  Met.
- D2: code_error_lsb 0, -1 and 0. gain_5k misses at slow_cold (89.66 V/V,
  code 3 against zero phase at code 4), so the case is still open there and
  the row is on the pending list.
- D3: q_ripple_lsb 0.16 to 0.23; calibration codes 12, 3 and 23.
- D4: chain.gain_dc as above; the model does not exist yet.
- D5: fullscale_error_pct 4.34 % at slow_cold. The crossing with res and cap
  low has not been run.
- D6: ron_n_ohm 157.9 ohm at slow_cold, under 200.
- D7: settle_us 1.12, 2.22 and 1.07 us.
- D8 and R1: vos_uv within -1.99 to 1.86 uV over fifteen samples (the
  spike budget itself is not measured apart);
  demodulator output offset within -0.050 to 0.204 mV.
- D9: the typical chain costs 1.34 CPU s per simulated microsecond; the
  README gives the cost of every bench.
- D10 and R4: gain_precal 6.6 to 52.7 V/V and gain_cal 93.3 to 101.2 V/V
  over the samples, each dividing its own offset.
- D11: typical calibrates to code 12. The f0 extremes have not been run.
- R2: not built; on the pending list.
- R3: with the bridge at -5 mV through calibration, cal_code equals ac_code
  at typical and fast_hot, one LSB low at slow_cold.
