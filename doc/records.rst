.. ---------------------------------------------------------------------------
.. records.rst  runs made outside CI and their results
.. ---------------------------------------------------------------------------

=====================
naichop records
=====================

These runs are too long or too many for CI and were made once, on the design
of commit 22e8ef0, by the make targets named. Every run simulates the drawn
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
