.. ---------------------------------------------------------------------------
.. records.rst  runs made outside CI and their results
.. ---------------------------------------------------------------------------

=====================
naichop records
=====================

These runs are too long or too many for CI and were made once, on the
circuits of commit 22e8ef0 (later commits change only a comment in ip/), by
the make targets named. The temperature run used the benches of commit
0ae756a, and the mismatch, model and precal records (sections 4, 6 and 7)
those of commit bd065ff. Every run simulates the drawn
modulator and gain stage as extracted (Magic's extraction with parallel
fingers merged) and the other blocks as schematics with junction areas and
estimated wire loads. Each figure below was printed by the run named, and
failures are listed with the rest. Sections 1 to 8 come from before the
output stage, with 1 pF on each output, and were not repeated with it;
section 9 gives the output stage's own benches at the crossings, and
section 10 the runs of the present design.

1 Crossings
===========

`make crossings` ran the shortest bench of each block at three crossings of
the specification's ranges, defined in crossings/crossings.toml: ss at 1.62 V
and -40 C with res and cap low, ff at 1.62 V and 85 C with typical passives,
and ff at 1.98 V and 85 C with res and cap high. The table below gives the
figures each bench prints in that run, in which every row of the
specification and of the project that these benches carry was met at all
three; the only misses were of the noise stretch (25 nV/rtHz), which gates
nothing.

A fourth crossing, ff at 1.62 V and 85 C with res and cap high, was added
later, and the noise bench ran again at all four on the circuits of commit
b4e5459, which are those of the CI run of 1ae2e8b (`signoff sim
crossings/crossings.toml BENCH --corner NAME`, the runs that `make crossings`
makes). Those runs give the noise row and the fourth column, whose other
benches ran on the same circuits (the chop_in and demod benches on the tree
of commit 64e238a, whose circuits are those too). The noise row misses
40 nV/rtHz at both crossings with fast transistors at 85 C and res and cap
high (41.19 and 40.73), a miss on the pending list; at the lowest centre
frequency (ss, 1.62 V, 85 C, res and cap high) it reads 40.20.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, -40 C, passives low
     - ff, 85 C, 1.62 V
     - ff, 85 C, passives high
     - ff, 85 C, 1.62 V, passives high
   * - chop_in.ron_n_ohm (ohm, 200 at most)
     - 157.9
     - 49.9
     - 25.9
     - 49.9
   * - loops.pm_gain_dm_deg (deg)
     - 60.4
     - 62.7
     - 60.4
     - 61.0
   * - loops.pm_gain_cm_deg (deg)
     - 57.2
     - 62.6
     - 64.1
     - 64.7
   * - loops.pm_filter_deg (deg)
     - 51.9
     - 53.6
     - 54.1
     - 61.7
   * - loops.pm_demod_q_cm_deg (deg)
     - 86.5
     - 86.8
     - 87.3
     - 86.6
   * - loops.t0_gain_dm (14 at least)
     - 18.0
     - 17.5
     - 20.3
     - 19.8
   * - startup.settle_us (us, 20 at most)
     - 2.34
     - 1.06
     - 1.14
     - 4.86
   * - bandpass.bp_q (4.5 to 5.5)
     - 5.05
     - 4.77
     - 4.91
     - 4.79
   * - bandpass.f0_code16_khz (kHz)
     - 303.1
     - 213.2
     - 174.4
     - 168.5
   * - bandpass.f0 at codes 0 and 31 (kHz)
     - 471.1, 227.3
     - 331.7, 159.7
     - 271.6, 130.5
     - 262.4, 126.1
   * - demod.vos_out_mv (mV, ±0.5), five samples
     - -0.222 to 0.166
     - -0.133 to 0.095
     - -0.155 to 0.110
     - -0.122 to 0.182
   * - noise.en_250k_nv (nV/rtHz, 40 at most), commit b4e5459
     - 27.65
     - 38.40
     - 41.19
     - 40.73

The tightest figure is the band-pass node-1 common-mode loop (pm_filter,
51.9 degrees with the slow transistors and low passives). Every crossing
leaves a zero-phase code inside the bank: f0 at code 31 lies below 250 kHz
and f0 at code 0 above it at all four.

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
then ran records/held.sp 10 C away, with the found code on T4..T0 from bench
sources, CAL low and DUMP high as the controller holds them after DONE. It
reads gain_dc, gain_5k and the output offset at zero input (no mismatch), and
the band-pass phase at 250 kHz of every code. The calibrations and held-code runs were
made by that target; the table below was printed by `records/temperature.py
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
enough to reach 90 V/V. The datasheet's recalibration rule for temperature
is therefore a change of 16 C; it asks for a new calibration after a move
of the supply as well, which these runs did not vary.

4 Mismatch
==========

`make mismatch` ran the offset bench of commit bd065ff on 20 fixed-seed
mismatch samples at slow_cold, the CI corner whose samples spread widest
before calibration. Every sample met the offset row (30 uV) and its stretch
(10 uV). The table below was printed by records/mismatch_summary.py from the
samples' figures.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Mean
     - Sigma
     - Worst
   * - vos_uv (uV)
     - 0.352
     - 1.038
     - 2.555
   * - gain_cal (V/V)
     - 101.0
     - 3.06
     - 109.6
   * - cal_code
     - 3.7
     - 0.47
     - 3 to 4

The calibrated offset spans -1.48 to 2.55 uV over the 20 samples and the
calibrated gain 95.7 to 109.6 V/V, inside 90 to 110 but close to its top in
one sample; the gain rows themselves are judged without mismatch by the
chain bench. The first five samples are those of the CI run. An earlier run
of the same target, on the offset bench before its zero reading was
extrapolated (naichop design failures, section 7), gave a mean of 1.25 uV, high by
the settling that this bench now removes.

5 Quadrature step
=================

records/qstep.sp drives the logic from bench sources with the calibration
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

6 Model records
===============

`make records` ran the model's block bench (model_blocks) at the three CI
corners and at six temperatures with the code held, the frozen-path noise
spectrum (records/noise_spectrum.sp) at the three corners and the spike bench
(records/spike.sp) on five mismatch samples at typical, all on the benches of
commit 1ae2e8b, and applied the model (model/naichop_model.py) to them. Every
figure in this section comes from the model on those block runs, except the
spike heights, which the spike bench measured on the whole circuit. The
curves drawn from these records are in the datasheet, section 5.

6.1 Gain and phase against code
-------------------------------

The model's code, gain and Q at each corner are given below. The codes are
those that the chain bench calibrates to at the same corners.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Code
     - Phase (deg)
     - Gain (V/V)
     - Gain 5 kHz (V/V)
     - Q
   * - typical
     - 12
     - -1.45
     - 103.45
     - 101.02
     - 4.98
   * - slow_cold
     - 4
     - -1.97
     - 102.10
     - 99.49
     - 4.97
   * - fast_hot
     - 23
     - 0.57
     - 102.41
     - 100.19
     - 4.94

At code 16, where the chopper runs before calibration, the model gives
54.0 V/V at typical and 7.37 V/V at slow_cold. On transistors the precal
bench of commit bd065ff gave 48.7 to 55.8 V/V and 6.55 to 7.66 V/V there over five mismatch
samples each (section 7).

6.2 Gain against temperature after calibration
----------------------------------------------

The code of each corner was held while the block runs moved to the
temperatures below (signoff sim --at temp). The table gives the model's DC
gain.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Calibrated at
     - -40 C
     - -15 C
     - 10 C
     - 35 C
     - 60 C
     - 85 C
   * - typical, 27 C, code 12
     - 92.1
     - 98.2
     - 102.6
     - 103.0
     - 97.6
     - 86.8
   * - slow_cold, -40 C, code 4
     - 102.1
     - 100.5
     - 95.4
     - 86.6
     - 75.2
     - 63.0
   * - fast_hot, 85 C, code 23
     - 62.4
     - 69.9
     - 79.1
     - 89.3
     - 98.2
     - 102.4

The band-pass phase moves by 0.30 to 0.34 degrees per kelvin in these runs
(18.6 to -24.2 degrees from -40 to 85 C at typical), inside the 0.22 to 0.45
degrees per kelvin that `make temperature` measured on the whole circuit
(section 3). Calibrated at zero phase, the model's DC gain stays above
90 V/V for about 50 K either side. The 16 C rule of section 3 is tighter
because it allows for a search that ends one LSB off and for the 5 kHz
gain.

6.3 Chopped input noise
-----------------------

The model folds the frozen path's input-referred noise spectrum with the
chopping harmonics and refers it to the input by the chopped gain. The table
gives the estimate at 1 kHz, the .noise density at 250 kHz that the noise
row holds, and the gain stage's own input noise at 10 Hz, which the chopper
removes.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Chopped, 1 kHz (nV/rtHz)
     - .noise at 250 kHz (nV/rtHz)
     - Gain stage at 10 Hz (nV/rtHz)
   * - typical
     - 38.3
     - 34.4
     - 895
   * - slow_cold
     - 35.0
     - 31.5
     - 809
   * - fast_hot
     - 40.1
     - 36.1
     - 987

The chopped density is π/(2√2), 1.11 times, the density at 250 kHz,
because the band-pass passes only the fundamental of the demodulating square
wave. It is flat from 10 Hz to 5 kHz. These are estimates from .noise of a
frozen circuit, since ngspice has no periodic noise analysis.

6.4 Spike residual
------------------

The spike bench runs the whole circuit at code 16 with the bridge at zero and
a time step of 0.2 ns, and reads the departure of GIP and GIP - GIN from
their settled levels after a rising PH edge. Over the five samples the
single-ended spike was -46.8 to -53.2 mV, the differential spike -0.44 to
0.37 mV and its time constant (area over peak) 0.02 to 0.60 ns, 0.30 ns on
average. With the worst spike and the average time constant the model gives
(2τ/T)·Vs = 0.068 uV for a wide-band chopper and (2τ/T)²·Vs = 1.0e-5 uV for
this one. The spikes do not
limit the offset of this design, whose calibrated offsets of 1 to 3 uV come
from other sources.

7 Offset before calibration
===========================

`make precal` ran records/precal.sp of commit bd065ff on five fixed-seed
mismatch samples at each CI corner. The bench releases RST_N with CAL_EN
low, so the chopper runs at code 16, and reads the output at zero input and
at +5 mV. The table below gives the smallest and largest figure at each corner.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - vos_precal_uv (uV)
     - -3.76 to 2.57
     - -27.71 to 20.44
     - -6.62 to 4.32
   * - gain_precal (V/V)
     - 48.7 to 55.8
     - 6.55 to 7.66
     - 36.1 to 37.8

Code 16 is four codes from zero phase at typical and twelve at slow_cold,
where the gain falls to 7 V/V, so an output offset of the same size reads as
a larger input offset. After calibration the offset bench read -2.31 to
1.81 uV at the three corners in the CI run. The zero reading here is a window mean at 54 to 70 us, 52 us
after the release, and is not extrapolated.

8 One-off runs
===============

Two runs were made once while the model and the offset bench were built,
from decks outside the project (variants of committed decks, named below).
Their outputs are not kept.

- The model bench's transient (benches/model_transient.sp) with the bridge at
  ±1 mV instead of ±5 mV, at slow_cold and code 4, gave 102.78 V/V against
  101.53 V/V at ±5 mV and 103.10 V/V from the model (naichop design failures,
  section 7).
- The offset bench (benches/offset.sp of commit bd065ff) continued to 344 us
  on two typical samples gave a zero reading of 1.111 and 1.240 uV over 328
  to 344 us, against 1.959 and 2.084 uV from the window mean at 280 to 296 us
  and 1.108 and 1.231 uV from its extrapolation.

9 Output stage at the crossings
===============================

The outbuf and loops benches of commit 320e5cd ran once at the three
crossings of section 1 (`signoff sim crossings/crossings.toml BENCH --corner
NAME`). Every row that these benches carry was met, and the gain-stage,
band-pass and quadrature loops repeated the figures of section 1 within
0.2 degrees. The table below gives the output stage's figures;
the ripple's aim of 0.05 % rms was missed at all three, as at the CI corners.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ss, -40 C, passives low
     - ff, 1.62 V, 85 C
     - ff, 85 C, passives high
   * - gain_change_10meg_pct (%)
     - -0.00001
     - -0.00001
     - -0.00005
   * - gain_change_sampler_pct (%)
     - 0.148
     - 0.143
     - 0.146
   * - settle_error_pct (%)
     - 0.0072
     - 0.0029
     - 0.0022
   * - ripple_rms_pct (%)
     - 0.156
     - 0.072
     - 0.057
   * - pm_outbuf_dm_deg (deg)
     - 73.8
     - 71.2
     - 74.1
   * - pm_outbuf_cm_deg (deg)
     - 64.5
     - 66.6
     - 70.1
   * - pm_outbuf_null_deg (deg)
     - 87.0
     - 85.3
     - 84.0
   * - pm_demod_cm_deg (deg)
     - 104.4
     - 97.5
     - 96.5

The demod bench, with the output stage's offset under mismatch, and the
whole-circuit benches were not run at the crossings.

10 Gain yield, common mode, linearity and overload
==================================================

The runs below were made on the design with the resistor-ratio demodulator,
the output stage's common-mode error amplifier and the band-pass at half its
input transconductance, or on the branch that built each part, as named.

10.1 Mismatch at slow_cold
--------------------------

`make mismatch JOBS=4` ran the offset bench of commit 1ae2e8b (the circuits
of the CI run in the README) on 20 fixed-seed samples at slow_cold, and
every sample ran to its end. The table below gives their figures,
summarised from their post scripts.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Figure
     - Mean
     - Sigma
     - Range
   * - vos_uv (uV)
     - 0.069
     - 1.013
     - -2.007 to 2.277
   * - gain_cal (V/V)
     - 101.70
     - 0.433
     - 100.86 to 102.51
   * - ocm_mv (mV)
     - -0.74
     - 1.72
     - -3.61 to 2.59
   * - cal_code
     - 4
     - 0
     - 4 to 4

Against the record of section 4, the sigma of the calibrated gain fell from
3.06 to 0.43 V/V, inside the aim of 1 V/V, and every sample calibrated to
code 4. The same target on commit 534a231, before the output filter's
change, gave 101.61 ± 0.44 V/V, -4.68 to 0.76 mV of output common mode and
no figures for samples 3 and 14, whose operating points did not converge;
the offset deck now raises ngspice's iteration limits (naichop design failures,
section 9).

10.2 Gain of the in-phase path
------------------------------

`make path_gain` ran the demod bench with the resistor-ratio demodulator on
20 samples at slow_cold, on its own branch before the band-pass change (node
1 then at ±0.2 V a side): gain_path 1.258 with a sigma of 0.00216 (0.17 %),
range 1.2548 to 1.2621. Ten-sample runs there gave a sigma of 0.158, 0.172
and 0.153 % at typical, slow_cold and fast_hot, against 2.38 % and 3.42 % at
typical and slow_cold with the mirror demodulator. A run that removed one
group's mismatch at a time put 2.1 % of the old spread on the mirror, 1.2 %
on its cascodes and 0.19 % on the resistors.

10.3 Output common mode of the in-phase path
--------------------------------------------

`make outbuf_cm` ran the in-phase path from a node-1 source at full scale on
five samples a corner, on the output stage's branch (mirror demodulator).
The output common mode less VDD/2 was -44.0 to +25.9, -21.4 to +44.6 and
-41.0 to +21.4 mV at typical, slow_cold and fast_hot before the error
amplifier, and -1.63 to +0.98, -3.41 to -0.55 and -0.20 to +2.41 mV with it.

10.4 Overload after calibration
-------------------------------

`make overload` ran records/overload.sp once at typical, on the branch that
built the linearity bench (before the band-pass change): calibration, the
+5 mV level, -20 mV for 100 us and +5 mV again. Against the output's final
value the sampled output was back within 0.1 % 97.0 us after the return,
the same as the linearity bench on that design. Against the reading taken
120 to 180 us after DONE it read 140 us, because that reading still moved
by about 0.1 % (naichop design failures, section 9). In the linearity bench of that
design the nodes of the path came back in the order below after the return
(typical, within 0.1 % of their excursion).

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Node
     - Back after
   * - gain-stage output
     - 5 us
   * - node 1
     - 42 us
   * - band-pass node 2
     - 58 us
   * - output common mode, output stage's common-mode reference
     - 62 to 65 us
   * - nulling integrator, DCI
     - 73 to 82 us
   * - output stage input common mode, output
     - 85 us
   * - demodulator outputs (filter input)
     - 98 us

The output filter's linear settling from the clipped output predicts 99 us
from its measured step response, against 97 us seen, so no saturated node
holds the recovery beyond the filter.

That reading held for the typical corner of that design; at slow_cold the
recovery read 131 us in the CI run of commit e6cfb93, and a cut copy of the
deck showed the demodulator's outputs clipping while the filter's input node
followed the output's slope (naichop design failures, section 9).

10.5 Output filter
------------------

`make output_filter` prints a linear model of the output filter (an ideal
opamp, the band-pass envelope ahead as one pole of 2Q/w0) for the design
as it stands: a real pole at 148.9 kHz and a pair at 29.7 kHz with Q 0.66,
-3 dB at 27.0 kHz, 0.9946 of the DC gain at 5 kHz, and 1.59 times the
500 kHz attenuation of the former 20 kHz Butterworth pair. After the
linearity bench's overload (-1.36 V clipped, then +0.51 V), the running
chop-period mean of the output stays within 0.1 % from 62.7, 64.2 and
67.0 us with every time constant scaled by 0.85, 1 and 1.19, against 86.2,
100.3 and 117.9 us for the former pair. The scale of 1.19 is the ratio of
the former pair's ring period at slow_cold, in a copy of the linearity deck
cut to the overload (naichop design failures, section 9), to its period at 20 kHz.
The CI run read 76, 94 and 64 us on transistors (README, section 3); the
difference is the dip that the nulling integrator leaves, which the model
does not hold.
