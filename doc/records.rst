.. ---------------------------------------------------------------------------
.. records.rst  runs made outside CI and their results
.. ---------------------------------------------------------------------------

=====================
naichop records
=====================

These runs are too long or too many for CI and were made once, on the
circuits of commit 22e8ef0 (later commits leave ip/ and layout/ unchanged),
by the make targets named; the temperature run used the benches of commit
0ae756a. Every run simulates the drawn
modulator and gain stage as extracted (Magic's extraction with parallel
fingers merged) and the other blocks as schematics with junction areas and
estimated wire loads. Each figure below was printed by the run named, and
failures are listed with the rest.

1 Crossings
===========

`make crossings` ran the shortest bench of each block at three crossings of
the specification's ranges, defined in crossings/crossings.toml: ss at 1.62 V
and -40 C with res and cap low, ff at 1.62 V and 85 C with typical passives,
and ff at 1.98 V and 85 C with res and cap high. The table below gives the
figures each bench prints, and every row of the specification and of the
project that these benches carry was met at all three. The only misses are
of the noise stretch (25 nV/rtHz), which gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ss, -40 C, passives low
     - ff, 85 C, 1.62 V
     - ff, 85 C, passives high
   * - chop_in.ron_n_ohm (ohm, 200 at most)
     - 157.9
     - 49.9
     - 25.9
   * - loops.pm_gain_dm_deg (deg)
     - 60.4
     - 62.7
     - 60.4
   * - loops.pm_gain_cm_deg (deg)
     - 57.2
     - 62.6
     - 64.1
   * - loops.pm_filter_deg (deg)
     - 51.9
     - 53.6
     - 54.1
   * - loops.pm_demod_q_cm_deg (deg)
     - 86.5
     - 86.8
     - 87.3
   * - loops.t0_gain_dm (14 at least)
     - 18.0
     - 17.5
     - 20.3
   * - startup.settle_us (us, 20 at most)
     - 2.34
     - 1.06
     - 1.14
   * - bandpass.bp_q (4.5 to 5.5)
     - 5.05
     - 4.77
     - 4.91
   * - bandpass.f0_code16_khz (kHz)
     - 303.1
     - 213.2
     - 174.4
   * - bandpass.f0 at codes 0 and 31 (kHz)
     - 471.1, 227.3
     - 331.7, 159.7
     - 271.6, 130.5
   * - demod.vos_out_mv (mV, ±0.5), five samples
     - -0.222 to 0.166
     - -0.133 to 0.095
     - -0.155 to 0.110
   * - noise.en_250k_nv (nV/rtHz, 40 at most)
     - 25.2
     - 35.0
     - 37.1

The tightest figure is the band-pass node-1 common-mode loop (pm_filter,
51.9 degrees with the slow transistors and low passives). Every crossing
leaves a zero-phase code inside the bank: f0 at code 31 lies below 250 kHz
and f0 at code 0 above it at all three.

2 Centre-frequency extremes
===========================

The same target ran the whole chain at the two extremes of the band-pass
centre frequency (crossings/f0_lowest.toml and f0_highest.toml): ss at
1.62 V and 85 C with res and cap high, and ff at 1.98 V and -40 C with res
and cap low. Both calibrated to the code nearest zero phase with a code to
spare, and every chain row was met.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - f0 lowest
     - f0 highest
   * - cal_code, ac_code
     - 1, 1
     - 27, 27
   * - gain_dc (V/V, 90 to 110)
     - 94.83
     - 108.08
   * - gain_5k (V/V, 90 to 110)
     - 91.21
     - 104.89
   * - fullscale_error_pct (%, 10 at most)
     - 5.56
     - 8.23
   * - cal_time_us (us, 200 at most)
     - 162.5
     - 162.5
   * - q_settle_lsb, q_dump_lsb (LSB)
     - 0.024, 0.006
     - 0.085, 0.005
   * - bp_q
     - 4.76
     - 5.26
   * - idd_ua (uA)
     - 306.0
     - 373.4

The lowest extreme leaves one code below the tuned one and the highest four
codes above it, so the bank's span holds (design review, case D11). The gain
rows keep their least margin of any run there: gain_5k 1.3 % above 90 V/V at
the lowest extreme and gain_dc 1.7 % below 110 V/V at the highest.

3 Temperature after calibration
===============================

`make temperature` calibrated with the chain bench at one temperature and
then ran benches/held.sp 10 C away, with the found code on T4..T0 from bench
sources, CAL low and DUMP high as the controller holds them after DONE. It
reads gain_dc, gain_5k and the output offset at zero input (no mismatch), and
the band-pass phase at 250 kHz of every code. The calibrations and held-code runs were
made by that target; the table below was printed by `benches/temperature.py
--reuse` from their logs, after its worst-calibration rule was corrected, and
gives each case, with the phase that the calibrated code leaves at the calibration
temperature (cal_deg) and at the measurement temperature (phase_deg).

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 7 9 9 9 9 9 10 10

   * - Corner
     - Cal C
     - Meas C
     - Code
     - cal_deg
     - gain_dc
     - gain_5k
     - vos_uv
     - phase_deg
     - deg/K
     - span K
   * - typical
     - 27
     - 37
     - 12
     - -1.76
     - 101.46
     - 99.34
     - 0.81
     - -5.56
     - -0.380
     - 29.7
   * - typical
     - 27
     - 17
     - 12
     - -1.76
     - 103.85
     - 100.45
     - 0.76
     - 1.90
     - -0.366
     - 31.5
   * - slow_cold
     - -40
     - -30
     - 4
     - -1.81
     - 100.06
     - 98.08
     - 2.14
     - -4.26
     - -0.245
     - 32.6
   * - slow_cold
     - -30
     - -40
     - 3
     - 12.85
     - 98.23
     - 91.30
     - 0.60
     - 15.09
     - -0.224
     - 16.5
   * - fast_hot
     - 85
     - 75
     - 23
     - 0.45
     - 101.75
     - 98.83
     - 0.17
     - 4.90
     - -0.445
     - 26.2
   * - fast_hot
     - 75
     - 85
     - 23
     - 4.90
     - 101.63
     - 99.23
     - 0.33
     - 0.45
     - -0.445
     - 26.2

Every case met 90 to 110 V/V at 10 C away. The phase moves by 0.22 to
0.45 degrees per kelvin. The span is the temperature change that takes the
5 kHz gain to 90 V/V from the worst calibration, which is half an LSB plus
the reading error (q_settle_lsb and q_dump_lsb of that calibration) or the
detuning the calibration really left where that is larger. It assumes the
cos² law for the gain against detuning, with the tuned gain taken from the
run's own gain and phase, so it is an estimate from the runs and not a run
itself. The calibration at -30 C on ss ended one LSB from the code nearest
zero phase (12.85 degrees, inside the code row), and from there 16.5 K is
enough to reach 90 V/V. The recalibration rule of the datasheet is therefore
a change of 16 C.

4 Mismatch
==========

`make mismatch` ran the offset bench on 20 fixed-seed mismatch samples at
slow_cold, the CI corner whose five samples spread widest before
calibration. Every sample met the offset row (30 uV) and its stretch
(10 uV). The table below was printed by benches/mismatch_summary.py from the
samples' figures.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Mean
     - Sigma
     - Worst
   * - vos_uv (uV)
     - 1.249
     - 0.927
     - 3.015
   * - vos_precal_uv (uV)
     - 1.045
     - 13.86
     - 27.57
   * - gain_cal (V/V)
     - 101.1
     - 3.03
     - 109.6
   * - gain_precal (V/V)
     - 7.128
     - 0.293
     - 7.753
   * - cal_code
     - 3.7
     - 0.47
     - 3 to 4

The calibrated offset spans -0.31 to 3.02 uV over the 20 samples, against
-23.1 to 27.6 uV at code 16 before calibration. The calibrated gain of one
sample reached 109.6 V/V, inside 90 to 110 but close to its top; the gain
rows themselves are judged without mismatch by the chain bench.

5 Quadrature step
=================

benches/qstep.sp drives the logic from bench sources with the calibration
input selected, steps the code from 8 to 4 at 40 us and opens an integration
window 23.5 us into each 32 us step as the controller does. `make qstep
CORNER=slow_cold` on the circuits of commit 600437b printed a reading of 193.5 mV at code 8,
-9.29 mV at the strobe after the step and -10.60 mV one step later at the
same code. The 1.3 mV left at the strobe is 0.026 LSB of the 51 mV that one
code moves the integrated reading there.

Before the change, an earlier form of the same bench (no DUMP source) on the
circuits of commit 65a37eb showed the node-1 quadrature phasor settling with
about 5.6 us and the RC-filtered quadrature output with about 7 us more, so
the chop-period mean at the strobe still held 10 mV of a 258 mV step (4 %,
about 0.15 LSB at 65 mV a code). That run was made while designing the change
and its output is not kept.
