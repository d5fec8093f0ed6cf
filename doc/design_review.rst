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
specification, made without simulation. Cases S1 to S3 come from reading the
netlists, benches and waveforms of the first whole circuit, and cases V1 to
V5 from a review of the plan for the drawn core, the model, the logic and the
datasheet. Cases Q1 to Q3 come from the review of the integrate-and-dump
quadrature reading (section 3), made before it was built. Cases U1 and U6
come from a review of the signed-off amplifier worked through what a sensor
chip does with it, W2 from the review of the plan that followed, and O1 to
O5 from the review of the output stage (section 4), made before it was
built. Cases U3 and U5 come from the same review in use, and OV1 and OV2
from the review of the output stage in use, made on the waveforms of a
clean-clone CI run of commit 654dee6 (there they are numbered V1 and V2; the
prefix keeps them apart from the earlier V cases). Case N1 comes from the
noise bench run at further crossings of the specification's ranges, and
SU1 from runs of the whole circuit with the supply moved after calibration,
which are not among this project's records. Each row gives the
failing case, its severity, the fix and the test or run that covers it, with
whether that test exists and what it has shown. Section 2 gives the runs.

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
     - chain gain rows and chain.code_error_lsb at every CI corner, and the
       logic bench, which places the zero-phase point at fractions 0.05 to
       0.95 of a code with ±10 mV of comparator offset and expects the
       nearest code, or either neighbour within its own error (0.22 of a
       code) of a half-code boundary.
   * - D3
     - With the strobe on a rising clock edge, the filtered quadrature output
       is read at a ripple peak, up to 0.9 LSB at fast_hot.
     - Breaks cal_code at fast_hot.
     - STROBE rises on the falling clock edge 135 degrees after a rising PH
       edge. Since S1 the quadrature current is integrated over two whole
       chop periods before it, so the ripple integrates to zero wherever the
       strobe falls.
     - chain.q_settle_lsb, chain.q_dump_lsb and chain.code_error_lsb at
       every CI corner.
   * - D4
     - Passive demodulators load node 1 differently while chopping and when
       frozen, so the chopped gain and any model built from AC blocks differ
       by 15 to 65 %.
     - Breaks gain_dc or model_gain.
     - Current-mode demodulators, so node 1 sees gates only in every
       analysis.
     - chain.gain_dc and model.gain_error_pct at every CI corner.
   * - D5
     - ±0.39 V per side at node 1 around 0.81 V does not fit an input pair at
       slow_cold.
     - Breaks the function rows and the calibration at slow_cold.
     - Node 1 at ±0.2 V per side around about 1.0 V, the factor of two taken
       in the demodulator.
     - chain.fullscale_error_pct at slow_cold; the short benches at the ss,
       -40 C crossing with res and cap low (naichop records, section 1).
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
     - offset.vos_uv, five mismatch samples at each CI corner, and the spike
       record of `make records`.
   * - D9
     - The chain ran about 600 us and CI 16 to 49 minutes.
     - A time-out would fail rows.
     - Calibration goes straight into the full-scale readings, runs start from
       an operating point, the offset is read over whole chop periods and
       extrapolated to its settled value, and the CPU cost is measured.
     - CPU seconds of every bench in the datasheet, section 9; tests of the offset reader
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
     - chain at the two f0 extremes, outside CI (naichop records,
       section 2): codes 1 and 27, each the code nearest zero phase.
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
       of 16 C or more, and after the supply has moved (SU1).
     - make temperature (naichop records, section 3), which sets the rule at
       16 C from the measured phase change per kelvin.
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

   * - S1
     - At slow_cold the search tried code 4 while the filtered quadrature
       output was still falling from the previous step (242 mV to 6 mV over
       the step, -3 mV after the strobe), dropped the bit and ended at code 3
       against zero phase nearest code 4; gain_5k was 89.66 V/V.
     - Breaks gain_5k at slow_cold.
     - Measured first: after a code step at slow_cold the node-1 quadrature
       phasor settles with about 5.6 us (the band-pass envelope) and the
       quadrature output with about 7 us more (its RC low-pass, slower than
       planned because res and cap are high), leaving 4 % of the step at the
       strobe. The quadrature demodulator now integrates its output current
       over the last two chop periods of each step and is dumped otherwise
       (controller output DUMP), so the slow low-pass is gone and the 500 kHz
       ripple integrates to zero.
     - The project's rows q_settle (0.15 LSB) and q_dump (0.05 LSB) from the
       chain, code_error_lsb and the gain rows at every CI corner; loops
       prints the variant's common-mode loop (pm_demod_q_cm_deg).
   * - S2
     - The loops bench loaded the gain stage with 100 fF, about a third of
       the band-pass input pair.
     - Could hide a missed phase margin.
     - Every loop of loops.sp and core_loops.sp is loaded by its real next
       stage: the gain stage by a band-pass instance and 20 fF of wire, the
       band-pass by both demodulators and 40 fF, the in-phase demodulator by
       the 1 pF output load and its wire, the quadrature one by the
       comparator and 20 fF.
     - loops at every CI corner and at the crossings; core_loops on the
       extracted gain stage.
   * - S3
     - The band-pass gm·R figures of the datasheet came from a bench that was
       not kept.
     - A figure without a run.
     - benches/bandpass.sp prints f0 at codes 0, 16 and 31, Q, the peak
       gain and Gm·R of each transconductor (the share of its input across
       its degeneration).
     - The project's row bandpass_q (4.5 to 5.5) at every CI corner; the same
       bench at the crossings and f0 extremes.
   * - V1
     - The first directions for S1 (clear the filter, or a faster RC) left
       the band-pass envelope or doubled the ripple at the strobe.
     - A fix that does not fix.
     - The step response was measured first, and a two-pole low-pass with the
       same ripple attenuation was tried in a block run: settling improved to
       1.5 % but the ripple zero moved to 90 degrees and the strobe read
       0.28 LSB of ripple, so it was dropped for the integrate-and-dump.
     - As S1.
   * - V2
     - Once a block has a layout key, a patch to its SPICE alone changes only
       what LVS compares, and a symmetric slip moves no figure.
     - A planted fault that cannot be caught.
     - The circuit fault is planted in the band-pass, which stays schematic,
       and moves bandpass.bp_q from 5.0 to 3.6 at typical. The layout fault
       is a patch to the modulator's script.
     - The [[fault]] entries of both configurations.
   * - V3
     - model_gain cannot catch a slip that the model also sees.
     - A model fault that cannot be caught.
     - A row of the project's own (model_gain_cal) on the model's calibrated
       gain, 90 to 110 V/V, on the light bench model_blocks.
     - The fault demod_load_half (the in-phase load at half length) took
       that figure to 51.3 to 52.2 V/V in the CI run of commit bd065ff.
       With the load now the output stage's transimpedance, the same slip
       is the fault outbuf_feedback_half (R2 at half length).
   * - V4
     - The model bench and its fault leave little CPU time for extraction.
     - CI over its time.
     - Parallel fingers of the extracted cells are merged into one device for
       the benches. The model's transient is 140 us at a code set by bench
       sources, its fault runs on the light bench, the chain's bank sweep
       runs apart from its transient, and the offset at code 16 left CI for
       a record.
     - The whole CI run (datasheet, section 9).
   * - V5
     - A temperature run 10 C below slow_cold leaves the range, and one run
       shows only its own detuning.
     - A rule from a lucky case.
     - Runs stay inside -40 to 85 C, and the rule takes the measured phase
       change per kelvin against the worst detuning the search can leave.
     - make temperature (section 2).
   * - Q1
     - With a W 2 dump switch the pfet is off at mid-rail at slow_cold and
       the nfet measures 14 to 69 kohm, so the commutated current leaves 0.1
       to 0.3 LSB across the outputs when the window opens, always of one
       sign.
     - Breaks code_error_lsb and the gain rows.
     - An nfet_01v8_lvt W 8 alone (about 3 kohm there).
     - The project's row q_dump (0.05 LSB) from the chain at every CI corner.
   * - Q2
     - Four times the load resistance puts about 0.45 pF of resistor
       capacitance on the common-mode sense tap, a pole near 200 kHz, below
       the loop's crossover.
     - Breaks the stability row.
     - 2 pF MIMs from each output to the tap, and the floating MIM reduced so
       the integrator keeps about 9.4 pF a side.
     - loops.pm_demod_q_cm_deg, inside pm_filter, at every CI corner.
   * - Q3
     - The settling error was budgeted at the strobe instant; averaged over
       the window with the leak it is 0.8 to 1.4 % of the step, up to
       0.09 LSB after an 8 LSB step.
     - The budget was optimistic.
     - The row q_settle is set at 0.15 LSB from the corrected figure.
     - chain.q_settle_lsb at every CI corner.
   * - U1
     - OUTP and OUTN were the demodulator's 0.74 Mohm load resistors. A
       10 Mohm differential load gave about 89 V/V at typical, and the
       input branch of a switched-capacitor converter (1 pF a side sampled
       at 1 MHz, reset to mid-rail) 28.5 V/V in a chain run of the old
       output with that sampler.
     - Breaks the gain rows in use.
     - The output stage outbuf: a current-input multiple-feedback low-pass
       around a fully differential two-stage opamp, with the old load
       resistor as its transimpedance. The whole-circuit benches load the
       outputs with the converter's sampler and read its caps.
     - The project's rows outbuf_load_10meg, outbuf_load_sampler and
       outbuf_settle (outbuf bench) and every chain, offset and model row,
       read on the sampler, at every CI corner.
   * - U6
     - The single 30 kHz pole left 31 to 45 mV p-p of 500 kHz ripple on
       the 0.5 V output (11 to 15 mV rms) at full scale.
     - A converter sees it as noise or as a phase-dependent gain.
     - A second-order Butterworth low-pass at 20 kHz in the output stage. At
       30 kHz a converter sampling in step with the chop could see up to
       0.48 % p-p at its worst phase, at 20 kHz at most 0.21 %. It is now of
       third order (a pair at 30 kHz with Q 0.66 behind a real pole at
       149 kHz), which takes 1.6 times more off the 500 kHz ripple than
       that pair, so that it recovers from an overload in time (OV1).
     - The rows outbuf_ripple (rms of the continuous output, 0.3 %, aim
       0.05 % as a stretch row) and ripple (spread of the chain's samples
       within a chop period, 0.3 %).
   * - W2
     - With the sampler attached, a time average of the output includes its
       kicks and reads the output low.
     - Gain figures on an artefact.
     - Every gain and offset figure of the whole circuit reads the sampler's
       caps at the end of each sampling phase, averaged over whole chop
       periods; the 5 kHz fit uses the same samples.
     - The project's measurement tests (tests/test_measure.py,
       tests/test_outbuf.py) hold a kicked continuous output that the
       readers must not see.
   * - O1
     - The sampler's transmission gates, at minimum size, measured 3.4 Mohm
       at 0.81 V at slow_cold, so the 1 pF was not reset in 500 ns.
     - Voids every sampled figure at slow_cold.
     - nfet_01v8_lvt W 2 with pfet_01v8_lvt W 4, L 0.35 in the converter's
       gates: under 5.1 kohm from 0.45 to 1.2 V at slow_cold.
     - A probe of the gate at slow_cold; every sampled row at slow_cold.
   * - O2
     - A current-into-MIM integrator in the nulling loop has a DC gain of
       about 145, which leaves a residual of mV at the output unless its
       capacitor is hundreds of pF.
     - Breaks the output offset budget.
     - The nulling amplifier is folded and cascoded with its pair, fold
       sources and lower sources all inside the choppers, integrating on
       6 pF, with its unity gain near 10 kHz.
     - The row outbuf_offset (0.3 mV, five samples at every corner) and
       pm_outbuf_null.
   * - O3
     - Plain Miller compensation reaches only 27 to 53 degrees within the
       current budget.
     - Breaks the 60 degree rows of the output stage.
     - A res_high_po nulling resistor in series with the Miller capacitor.
     - The row pm_outbuf_dm at every CI corner, with the sampler's switch
       and cap as load.
   * - O4
     - Taking the load out of the demodulator removes the grounded caps on
       which its common-mode loop relied.
     - Breaks the common-mode phase margin.
     - The two 16 x 16 um MIMs stay on the demodulator's outputs, and the
       floating filter capacitor is trimmed for them.
     - The row pm_demod_cm (60 degrees) at every CI corner.
   * - O5
     - A slow nulling loop must settle from an operating point that holds
       the chop still, which would add about 1 ms to every whole-circuit
       run.
     - CI over its time.
     - Nulling loop unity gain near 10 kHz, and the benches' converter
       runs in bursts from 20 us before each reading.
     - The demod bench's drift figures, and the CPU time of the CI run
       (section 2).
   * - U3
     - The calibrated gain spread over 92.9 to 105.7 V/V under mismatch at
       slow_cold, and 101.0 V/V with a sigma of 3.06 V/V over 20 samples.
       The demodulator's 2 x 2 um mirrors at 0.9 uA gave a gain sigma of
       1.8 to 2.5 %. No gain row ran under mismatch.
     - A sample can leave the gain range with nothing failing.
     - The demodulator's output current is a resistor's current passed on
       by a regulated cascode, so the in-phase gain is a resistor ratio
       against the output stage's R2 and no mirror enters it.
     - The project's row gain_cal (90 to 110 V/V, offset bench, five
       samples at every CI corner); the demod bench prints gain_path on the
       same samples; `make path_gain` and `make mismatch` give 20 samples at
       slow_cold.
   * - U5
     - The band-pass transconductors swung ±0.2 V a side at full scale and
       compressed the gain by about 1.2 % at slow_cold, and no figure read
       more than the end points.
     - Curvature of the transfer went unmeasured.
     - The linearity bench steps the bridge through five levels at the code
       nearest zero phase. The band-pass input transconductor was halved, so
       node 1 swings ±0.11 V a side.
     - The project's row inl (0.1 %, aim 0.05 %) from the linearity bench at
       every CI corner.
   * - OV1
     - The output common mode sat 16 to 62 mV above VDD/2 under mismatch at
       slow_cold, +24 mV with nominal devices, because the output stage's
       common-mode pair was degenerated to a few uS.
     - A converter resetting to its own mid-rail takes a common-mode step
       each sample, and one side loses headroom at 1.62 V.
     - A common-mode error amplifier integrates the output common mode
       against VCM onto the reference gate of that pair. The output filter
       is of third order with a pair of Q 0.66 and a small R3, so in its
       linear model it does not undershoot by 0.1 % after an overload, and
       its input node does not drive the demodulator's outputs out of their
       range.
     - The project's row output_common_mode (±20 mV, offset bench, five
       samples at every CI corner); pm_outbuf_cm; `make outbuf_cm`. The
       overload recovery is the row overload_recovery (100 us, linearity
       bench).
   * - OV2
     - Every datasheet curve came from a run before the output stage.
     - A reader takes a curve of a design that no longer exists.
     - The curves are redrawn from the last CI run and the records of the
       design as it stands, each naming its run.
     - The datasheet, section 5.
   * - N1
     - Input noise reads 41.2 nV/rtHz with fast transistors hot and res and
       cap high.
     - Misses the noise row.
     - Not fixed; four tries left out.
     - Noise row at both such crossings, make crossings: 41.19 and 40.73,
       pending.
   * - SU1
     - Gain falls when the supply moves after calibration.
     - Gain below 90 V/V.
     - Datasheet section 6.3: pulse RST_N again.
     - No run here.

2 Runs
======

The status column above comes from the whole `signoff run` of both
configurations that .ci/run made on a clean clone of commit bd065ff, with the
modulator and gain stage extracted and the other blocks as schematics with
junction areas and estimated wire loads, at typical, slow_cold and fast_hot.
Both configurations ended SIGNOFF PASS, and the figures stand in the
README's table of results. The records outside CI are in doc/records.rst,
with the step response behind S1 in section 5 there. What the runs showed,
case by case (typical, slow_cold, fast_hot):

- D1: t0_gain_dm 19.2, 23.6 and 15.5; gain_dc 103.03, 101.24 and
  101.70 V/V. Met.
- D2 and S1: code_error_lsb 0 at all three, with codes 12, 4 and 23;
  gain_5k 100.79, 99.23 and 99.53 V/V. The logic bench passed its 75 cases.
  The calibration at -30 C on ss in the temperature record ended one LSB
  low, inside the code row.
- D3, S1 and V1: q_settle_lsb 0.032, 0.029 and 0.087; q_dump_lsb 0.006, 0.012
  and 0.005. Met against 0.15 and 0.05. The logic bench checks the strobe on
  the falling edge, 30.5 us into each step.
- D4: gain_error_pct 0.92, 1.55 and 0.67 %, against 2 %.
- D5: fullscale_error_pct 3.25, 1.65 and 1.81 %, and the short benches at
  the ss, -40 C crossing with res and cap low met their rows.
- D6: ron_n_ohm 157.9 ohm at slow_cold, under 200.
- D7: settle_us 1.12, 2.22 and 1.07 us.
- D8 and R1: vos_uv within -2.31 to 1.81 uV over fifteen samples; the spike
  record gives a differential spike of 0.43 mV at most with a time constant
  of 0.28 to 0.78 ns, so the spike terms of the budget are below 0.1 uV;
  demodulator output offset within -0.172 to 0.117 mV.
- D9 and V4: the run took 7,081 CPU s (1.97 CPU hours) and 16.5 minutes of
  wall time on eight cores.
- D10 and R4: gain_cal 98.8 to 109.6 V/V over the samples, each dividing its
  own offset; the offset at code 16 is the record `make precal`.
- D11: the f0 extremes calibrated to codes 1 and 27, each the code nearest
  zero phase, with a code to spare at both ends. Settled.
- R2 and V5: every case of the temperature record met the gain rows 10 C
  from its calibration; the rule for temperature is 16 C, and a move of
  the supply calls for a new calibration too (SU1).
- R3: with the bridge at -5 mV through calibration, cal_code equals ac_code
  at all three corners.
- S2: pm_gain_dm 60.1, 56.5 and 64.0 degrees, pm_filter 52.3, 58.1 and 62.2
  with the real loads; 51.9 to 54.1 at the crossings. On Magic's own
  extraction the core rows gave pm_dm 53.8 to 61.5 and pm_cm 62.5 to 68.1.
- S3: bandpass_q 5.01, 5.05 and 4.94; Gm·R 0.75 to 0.78.
- V2 and V3: all four planted faults were caught in that run.
- Q1 to Q3: as D3; pm_demod_q_cm_deg 87.0, 87.1 and 86.6 degrees.

The cases of the output stage were run in the whole `signoff run` that
.ci/run made on a clean clone of commit 320e5cd, which ended SIGNOFF PASS
for both configurations, with the converter's sampler on the outputs of
every whole-circuit bench (typical, slow_cold, fast_hot):

- U1: gain_change_10meg_pct -0.00001, -0.00003 and -0.00001 %,
  gain_change_sampler_pct 0.132, 0.167 and 0.125 %, settle_error_pct
  0.0058, 0.0085 and 0.0122 %; gain_dc on the samples 103.33, 101.80 and
  102.00 V/V and gain_5k 101.29, 99.24 and 100.14 V/V. Met. Before the
  output stage, a chain at typical with a first version of the sampler on
  the old output (commit 96e4716 with the sampler added, outside CI) gave
  28.5 V/V.
- U6: ripple_rms_pct of the continuous output 0.081, 0.060 and 0.123 %
  against 0.3 %, and ripple_pct of the chain's samples 0.086, 0.196 and
  0.061 %. Met; the aim of 0.05 % rms is not.
- W2: the project's tests of the readers passed in that run.
- O1: every sampled row was met at slow_cold.
- O2: outbuf_vos_mv -0.042 to 0.005 mV over fifteen samples against
  0.3 mV; the in-phase path's vos_out_mv -0.310 to 0.002 mV against 0.5 mV.
- O3, O4: pm_outbuf_dm 72.3, 79.2 and 67.8 degrees, pm_outbuf_cm 67.4, 69.2
  and 64.1, pm_demod_cm 99.2, 99.9 and 98.9.
- O5: pm_outbuf_null 85.7, 85.2 and 86.3 degrees at about 10 kHz. The CPU
  time of the run is in the README, section 5.

The cases of the review in use were run in the whole `signoff run` of both
configurations that .ci/run made on a clean clone of commit 1ae2e8b
(circuits of commit e690858), with an empty HOME; both ended SIGNOFF PASS.
The records are those of section 10 of naichop records. Figures are typical,
slow_cold and fast_hot:

- U3: gain_cal 103.07 to 103.57, 101.70 to 102.51 and 102.07 to 102.52 V/V
  over five samples a corner (CI), against 97.2 to 105.4 and 92.9 to
  105.7 V/V at typical and slow_cold before. The demod bench's gain_path had
  a sigma of 0.163, 0.155 and 0.188 % of its mean (CI), against the aim of
  0.5 %. The 20-sample record at slow_cold is in naichop records, section
  10.1. Met.
- U5: inl_pct 0.0043, 0.0075 and 0.0018 % against 0.1 % (CI), against
  0.15 and 0.28 % at typical and slow_cold before the band-pass change.
  Met, and the aim of 0.05 % as well.
- OV1: ocm_mv -0.76 to 3.96, -2.15 to 2.59 and 0.42 to 5.37 mV against
  ±20 mV (CI); pm_outbuf_cm 66.4, 68.1 and 63.2 degrees with the sampler
  as load. The overload recovery read 76, 94 and 64 us against 100 us (CI),
  against 120, 131 and 98 us with the former 20 kHz Butterworth filter in
  the CI run of commit e6cfb93. Met.
- OV2: every datasheet curve was redrawn from the records of `make records`
  and `make mismatch` and the run folders of that CI run, each naming its
  source (datasheet, section 5), and the gain spread, common mode and
  linearity curves were added.

3 Review of the integrate-and-dump quadrature reading
=====================================================

The change that mends S1 adds a signal between blocks (DUMP) and a new
sequence in each search step, so it was reviewed before it was built. The
review read only the specification and a description of the change with the
measured step response, and nothing else of the project. It was made with
hand calculations, a behavioural model of the integration window and
ngspice operating points of the kit's switch and resistor devices; no
demodulator, loop or comparator was simulated in it. It found Q1 to Q3 and
found sound the DUMP timing (window of exactly 8 us from the falling clock
edge eight clocks before the strobe, DUMP high again one clock after it, high
through reset, with CAL_EN low and after DONE), ripple cancellation over
whole chop periods, recovery from a saturated integrator within the dump,
charge injection and kickback, and the in-phase path, which is unchanged.

4 Review of the output stage
============================

The output stage adds a block, a signal between blocks (PH into outbuf) and
a new load for every whole-circuit bench, so it was reviewed before it was
built. The review read only the specification and a description of the
change (the multiple-feedback filter around a two-stage opamp, the
chopper-stabilized nulling loop, the 20 kHz corner and the converter's
sampler). It was made with hand calculations, four ngspice operating points
of kit devices (an nfet_01v8_lvt pair and pfet headroom, the transmission
gate's resistance, gm and gds at 0.5 uA) and one Python solve of the filter
with a finite-gain opamp. No whole circuit was simulated in it. It found O1
to O5. It found sound the opamp's headroom at slow_cold (tail at 0.23 V, the
output swing of 0.56 to 1.06 V), the filter algebra and its ripple figures,
the kick settling once O1 is mended, the cancellation of the sampler's kicks
in the nulling amplifier's demodulation, the charge injection of its input
chopper (about 0.4 uV at the input), the trim range, the output noise, the
gain set by R2 and the current budget (about 357 uA at typical in all).
