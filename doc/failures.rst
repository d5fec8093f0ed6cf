.. ---------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=========================
naichop design failures
=========================

Each note gives what was seen, its cause and the fix. Block notes come from
the block testbenches at the corner named; chain notes from the whole circuit.

1 Gain stage
============

1. The output common mode collapsed to 0.15 V at the first operating point.
   The pfet current sources were too small for a pfet_01v8 threshold near
   1 V. They were widened into weak inversion and the range of the
   common-mode feedback was raised to three times its nominal current.
2. The output common mode was off by -35 to +43 mV across the corners. The
   mirror references ran at Vds = Vgs (0.7 to 1.2 V) while their copies sat at
   0.2 to 0.3 V. The IB and PB references and the common-mode diode were
   cascoded and the fixed source width was re-centred.
3. A cascode on the PB branch, gated by the nmos cascode bias, allowed a
   state with no current, because each bias needed the other. The cascode was
   removed and start-up was checked from a supply ramp at the three corners.
4. The flicker noise of the output sinks was 5.2 nV/rtHz each at L = 1 um.
   The IB mirror family (tail, sinks, common-mode tails) moved to L = 2 um,
   which gives 2.7 nV/rtHz.

2 Band-pass
===========

1. Body effect held each transconductor to 0.77/R at gm·R of about 7. Every
   resistor was sized to the simulated transconductance, and the ratio was
   checked to hold within 1 % over the corners.
2. The first common-mode feedback drove the load gates from a pfet diode on
   the nfet pair's drain, and the pair fell into triode because a pfet_01v8
   load needs about 1.3 V of gate drive. A fixed nfet sink now sets the diode
   current and the pair trims it through a short pfet mirror.
3. Resistor tails give common-mode transconductance, which closes a positive
   common-mode loop through the two integrators. The operating point latched
   with node 1 low and node 2 high at typical, and again at fast_hot with
   code 23. The feedback ranges were widened so node 2's loads can reach zero
   current and node 1's keep 20 % in hand at fast_hot, and a start-up and a
   forced-state recovery were run at each corner.
4. Narrow pfet diodes (W of 1 to 2 um) mirrored about 30 % above their width
   ratio. The ratios were set from simulation.
5. The input noise reads 41.19 nV/rtHz at ff, 1.98 V, 85 C with res and cap
   high and 40.73 at 1.62 V (noise bench at those crossings, commit
   b4e5459), against 40. Halving the input transconductor referred the
   band-pass's own noise to the input through half the transconductance.
   In the per-device .noise contributions at 1.62 V the gain stage held 73 %
   of the power and the band-pass 26 %, about three quarters of it from the
   four loads. Four changes of the loads were tried and left out, so the
   miss stands in the pending list:

   a. Low-threshold loads at gm/Id near 4, without a resistor: 39.12 and
      38.84 nV/rtHz, but their drain conductance near triode took Q to
      4.15 at typical.
   b. Each load with a source resistor that drops about 0.2 V (gm*R about
      1.5) on a low-threshold pfet, and each common-mode diode the same
      device and resistor scaled, at the old diode currents: 37.74 at
      1.98 V, Q 4.72 at typical, and the node-2 common-mode loop at 46
      degrees, since the diode's resistor slowed the gate node; 42 degrees
      with a 2 pF bypass across that resistor.
   c. As b with the diodes at 2 and 4 times their old current: 72.5 and
      71.5 degrees at typical, for 31 uA more supply current.
   d. As b with the diodes at 1.5 and 2 times their old current, the sinks
      re-centred and the damping resistor lengthened for Q 5 (commit
      b1ffa8f): 37.80 and 37.97 nV/rtHz, 31.94 at typical, common-mode
      margins of 57.7 degrees or more and 12.3 uA more supply. At the
      lowest centre frequency (ss, 1.62 V, 85 C, res and cap high) the
      chain read gain_dc 88.77 and gain_5k 87.29 V/V against 90, a
      full-scale error of 11.2 % against 10 and a calibration one code
      from the code nearest zero phase, and Q read 4.44 and 4.40 at ff,
      1.62 V, 85 C with typical and high passives against 4.5. The loads'
      0.2 V drop leaves them 0.47 V at 1.62 V, 0.17 V above their
      saturation voltage at 85 C, so their drain conductance rises to
      3.3 uS there against 2.0 at typical, which lowers Q and the gain.
      That design was reverted to the circuits of b4e5459.

3 Demodulator and comparator
=============================

1. A plain degenerated pair at the demodulator's small current gave a
   transconductance well short of 1/R. The input was rebuilt with flipped
   followers that hold each end of the degeneration resistor on its input.
2. Body effect gives the followers a gain of about 0.86, which left the
   demodulator gain short of 2. The load resistors were re-centred on the
   simulated gain.
3. With a single cascode between the output sources and the commutator, a
   cascode mismatch moved the source drains in step with PH and gave 1 to
   2 mV of output offset. The switches now sit between two cascodes.
4. The upper current sources sat after the switches, so their mismatch was
   never chopped. They are commutated by their own switches, and the output
   offset under mismatch is 0.19 mV or less in the block testbench.
5. The demodulator common-mode loop had no phase margin with the floating
   capacitor alone. Small grounded capacitors on the outputs set its
   bandwidth.
6. The set-reset latch was first driven straight from the StrongARM nodes,
   which loaded them by an amount that depended on the held state, so a 1 mV
   input lost to the previous decision. Inverters now buffer the nodes ahead
   of a NOR latch.

4 Benches
=========

1. ngspice's alter with a vector of an earlier plot did nothing, so a first
   code sweep showed one phase for every code. The sweeps keep their state in
   control variables, which outlive the plots that each ac run opens.
2. The first chain run stopped in the bank phase sweep. The save list that
   trims the transient record applies to the ac analyses too, and it held
   none of the second copy's nodes. They were added to the list.
3. The first whole-circuit calibration ran to code 31. The comparator
   inputs were the wrong way round, so CMP was high when f0 lay below
   250 kHz and every trial bit was kept. The comparator now reads QN against
   QP, so CMP is high exactly when the quadrature output is negative.

4. The first held-code runs of the temperature record lost their bank phase
   sweep, because the transient's save list held none of the sweep copy's
   nodes (as in note 2). They also read the zero-input output 44 us after
   the +5 mV step and printed 14.7 uV at typical with no mismatch, which is
   settling, not offset. The save list was extended and the zero window moved
   to 64 us after the step, where the same case reads 0.81 uV.

5 Whole circuit
===============

1. The gain at 5 kHz was 89.66 V/V at slow_cold in the chain run of the
   schematic, against 90 to 110, with the search ending at code 3 where zero
   phase lies nearest code 4. An earlier form of records/qstep.sp, which
   steps the code from 8 to 4, showed at slow_cold the node-1 quadrature
   phasor settling with about 5.6 us and the filtered quadrature output with
   about 7 us more, so 4 % of the step was left at the strobe. The quadrature demodulator was turned into an
   integrate-and-dump reading over the last two chop periods of each step.
   In single-bench chain runs of the design with the drawn cells extracted,
   every CI corner then calibrated to the code nearest zero phase and
   slow_cold gave 98.76 V/V at 5 kHz.
2. A second RC section after the quadrature demodulator, with the ripple
   attenuation of the old single pole, settled to 1.5 % in the same step
   bench but moved the ripple's zero crossing to about 90 degrees, a rising
   clock edge, and the strobe at 135 degrees read 0.28 LSB of ripple. It was
   not kept.

6 Drawn core
============

1. With the extracted gain stage the differential loop lost about 10 degrees
   of phase margin (67.3 to 57.5 degrees at typical and 53.2 at slow_cold in
   the loops bench, with Magic's extraction before the fingers were merged).
   Per-net sums of that extraction's capacitors give about 90 fF on each
   output (the load MIM plate included) and 27 fF on each summing node. With the
   merged netlist the CI run gave 60.1 and 56.5 degrees, and the core rows on
   Magic's own extraction 53.8 degrees at slow_cold, so the margin is thin
   there.
2. Magic extracts each finger of a generated transistor as a device of its
   own, so the modulator and the gain stage became 120 and 150 transistors.
   A 30 us whole-circuit probe took 50.7 s against 26.2 s on the schematic,
   and the full chain ran 37 minutes. The benches now simulate Magic's
   extraction with the parallel fingers merged into one device by
   layout/merge_fingers.py, which signoff checks as the project's own
   extraction; the same probe then took 36.8 s.

7 Model and its benches
=======================

1. The model's first band-pass fit, over 200 to 312.5 kHz, put the gain at
   the chop frequency 2 % below the simulated response at 250 kHz, because
   the real band-pass is not exactly second order away from its centre. The
   fit now uses 245, 250 and 255 kHz and agrees with the frozen path at
   250 kHz to 0.01 %.
2. The model stayed 0.7 to 1.6 % above the transistors' calibrated gain at
   ±5 mV (CI run of commit bd065ff). A run of the model bench's transient with the bridge at ±1 mV
   instead gave 102.78 V/V at slow_cold against 101.53 at ±5 mV and 103.10
   from the model, so about 1.2 % is compression at full scale, which the
   small-signal model leaves out, and the transient's windows leave about
   0.2 % of settling. Nothing was changed; the row holds 2 %.
3. The first chain command bench failed at typical because ngspice's notes on
   stderr broke the bank sweep's lines in a shared log. The deck runner now
   keeps stderr in a file of its own and reads both.
4. The offset bench's zero reading carried 0.4 to 0.9 uV of settling: a run
   continued to 344 us showed the output still falling with a time constant
   near 7 us after the step to zero. The reading is now the limit of its
   chop-period means (Aitken's extrapolation), which agreed with the 344 us
   value within 0.01 uV on two typical samples. Offsets printed before this
   change, in CI runs and records, are high by that much.
5. The spike bench first took the spike's time constant as the time to fall
   to 1/e, which gave one time step (0.2 ns). The time constant is now the
   area of the departure over its peak, exact for an exponential and not tied
   to the step.

8 Output stage and converter load
=================================

Notes 1 to 6 come from the output stage's block runs at the corner named;
notes 7 to 10 from the benches that read the converter's samples.

1. The sampled output read 0.5 to 0.68 % high at full scale and 0.1 % at
   50 mV. The 1 pF sampler pulls the output almost to its reset level, and
   C2 carries that step straight to the opamp's inputs (0.27 V
   differential). The weak-inversion pair then slews, and the nulling loop
   holds the average input difference at zero where the slewing pair needs
   about 3.5 mV. The input pair is degenerated by 100 kohm a side and an RC
   of 0.5 Mohm and 1 pF sits ahead of the nulling amplifier. The shift is
   now 0.10 % at small signal and 0.19 to 0.22 % at full scale.
2. The output stage's common-mode margin fell to 43 to 56 degrees after the
   input pair was degenerated, because the differential transconductance fell
   to 7 uS and the common-mode one did not. The common-mode pair is
   degenerated by 300 kohm.
3. The output stage alone latched with its outputs at VDD or at 0 V at
   slow_cold. With open inputs the input common mode follows the output, and
   a fixed share of the load current, or a sense divider towards VCM, kept
   the loads on while the pair was off. The loads are now set by the
   common-mode loop alone, and the sense tap is purely resistive.
4. The output common mode sat 60 to 100 mV off at slow_cold. Mirror ratios
   were built from devices of different geometry (the narrow-width model
   bins), and the tails sat near triode. Every mirror now uses unit devices
   of one geometry, the bias diode runs at low density, and the trim current
   is copied into the common-mode tail.
5. The nulling loop was four times slow in one slow_cold sample, whose
   output still drifted 60 uV at 200 us. Its output common mode at 0.93 V
   pushed the input common mode up, where a W 0.42 nfet_01v8_lvt chopper
   switch reached 8 Mohm and the amplifier's gates could not follow the
   chop. The switches are W 1 (70 kohm at 0.81 V). One switch of unmatched
   width alone gave 1.8 mV of offset, so the four are equal.
6. Splitting only the sense gate of the demodulator's common-mode amplifier
   moved the quadrature path's common mode by up to 17 mV, because a
   half-width nfet_01v8_lvt sits off a whole one. The reference gate is
   split the same way.
7. The first sampled readings were half the output. The converter resets
   its caps within a nanosecond of opening the sampling switch, inside one
   10 ns step of the linearized record, so a value interpolated at the
   crossing of the sampling drive mixed in the reset. A sample is now the
   last point of the record at which the drive is still high.
8. The chain's first sampled windows failed with 3, 4, 4 and 5 samples in
   their chop periods. The converter samples at every whole microsecond and
   the windows started at one. The sampled windows now start and end half a
   clock away from a whole microsecond.
9. The settling error first read 0.13 %, the same as the gain change to the
   sampler. The output stage's loop holds the time average of the output, so
   the kicks leave a steady shift in the samples, and comparing each sample
   with the unloaded copy counted that shift twice. A sample's settling error
   is now its departure from the loaded output just before its phase, less
   the unloaded copy's move over the phase (0.006 % at typical).
10. With the converter's sampler on from the start, the chain at typical took
    1,094 CPU s against 515 s with 1 pF (the old output, before the output
    stage), and a 40 us probe of the amplifier ran 1.8 times slower than with
    1 pF. Half of that came from the sampler's own devices, even when idle.
    The sampler now starts at DONE, since its samples are read only after
    calibration, and its two phases come from two inverters without a
    non-overlap generator, which took the probe from 45.0 to 34.8 s against
    25.0 s with 1 pF.
11. Reading the calibrated gain 11 us after DONE, to save CPU time, gave
    gain_cal of 80.9 to 99.1 V/V in the CI run of commit 79eef64, against
    93.4 to 106.1 V/V 35 us after DONE in the run of commit 28d0270. The
    last decision of the search can change the code at DONE, and the
    band-pass envelope and the 20 kHz output filter were still settling. The
    gain is read 35 us after DONE again; the offsets themselves moved by
    well under 1 uV, since the gain only scales them.

9 Gain yield, output common mode and linearity
==============================================

1. The calibrated gain spread over 92.9 to 105.7 V/V under mismatch at
   slow_cold. A ten-sample demod bench put the in-phase path's gain sigma at
   2.4 % at typical and 3.4 % at slow_cold: the demodulator's feedback and
   output mirrors ran in weak inversion (gm/Id of 17 to 21), and their
   cascodes' mismatch moved the mirror's drain voltages. At slow_cold the
   follower output falls to 0.15 V, which left no room to degenerate or
   lengthen the mirror. The output current is now the current of a resistor
   from a regulated node to the follower output, passed on by a regulated
   cascode, so the gain is a resistor ratio; the sigma fell to 0.16 to
   0.17 % at the three corners.
2. The output common mode sat 16 to 62 mV above VDD/2 under mismatch at
   slow_cold. The output stage's common-mode pair was degenerated to a few
   uS, so every mismatch of the current sources that set the first stage's
   current (2 to 6 % of it) reached the output through that small
   transconductance. A common-mode error amplifier now integrates the
   difference between the output common mode and VCM onto the reference
   gate of that pair, so its gain comes before the controlled current.
3. With the error amplifier's gate on the existing common-mode tap, the
   common-mode margin fell from 67 to 54 degrees, because its gate
   capacitance spoiled the balance of the tap's feed-forward caps. It reads
   a resistive tap of its own.
4. With the error amplifier's integrating cap to VSS only, startup took
   21.0 us at typical and 21.6 us at slow_cold, since its output started at
   0 V and slewed at 0.1 uA. The cap is split between VDD and VSS, so the
   node starts near VDD/2.
5. The end-point nonlinearity was 0.15 % at typical and 0.28 % at slow_cold
   (linearity bench), against 0.1 %. Node 1 swung ±0.2 V a side at full
   scale, where the resonator's transconductors and the drain conductances
   on node 1 compress the band-pass gain by 0.6 to 1.1 %. The input
   transconductor was halved, which puts node 1 at ±0.11 V, the damping
   resistor was shortened to hold Q at 5, and the output stage's
   transimpedance was doubled to keep the gain. A frozen-path run at
   typical put node 1's own nonlinearity at 0.02 % after the change, against
   0.19 % before.
6. The first linearity bench read each level 48 us after its step and
   corrected the remaining settling with one unit step response. It read
   0.231 % against 0.152 % from a long dwell, because steps into or out of
   full scale ring 10 to 20 % differently at that time. A second try held
   each level 64 us after one equal step, so that the residue would be
   common to every level. Its levels still moved by 2.5 mV per two chop
   periods, and its +5 mV reading was no settled reference for the overload
   recovery, which then never came back within 0.1 % of it. Each level is
   held 128 us, where a 2.5 mV step is within 14 uV at slow_cold.
7. The first linearity run failed because its running chop-period means
   spanned the gaps between the converter's bursts. The recovery is read
   only from the last, continuous burst.
8. The overload record read 140 us of recovery at typical against the
   short bench's 97 us. Its reference, read 120 to 180 us after DONE, sat
   0.5 to 0.6 mV below the output's final value. The bottom plates of the
   bank's off capacitors float below VSS after reset and drift back through
   the switches' junctions over hundreds of microseconds, which moves the
   band-pass gain by about 0.1 %. The record also prints the recovery
   against the final value, which reads the bench's 97 us. The bank is
   unchanged.
9. Samples 3 and 14 of `make mismatch` at slow_cold, and sample 3 again in
   the CI run of commit e6cfb93, gave no figures: every operating-point
   method failed, and the transient could not step on from the
   pseudo-transient solution. The same deck of sample 3, run by hand in a
   copy of its folder while the machine was less loaded, converged, so the
   cause was not found. The offset deck raises ngspice's iteration limits
   (itl1 and itl2 to 500, itl4 to 100). A `signoff sim` of samples 1 to 3
   at slow_cold then ran to its end: sample 3 gave gain_cal 101.80 V/V,
   vos_uv 0.04 uV and ocm_mv -1.01 mV, and samples 1 and 2 gave the same
   figures as without the change.
10. The overload recovery read 120, 131 and 98 us at typical, slow_cold and
    fast_hot (linearity bench, CI run of commit e6cfb93) against 100 us. A
    copy of the linearity deck cut to the overload alone, with the output
    stage's nodes saved, ran at slow_cold. The output first ramped for
    about 50 us, since the filter's input node moves by C2*R3 times the
    output's slope (C2*R3 was 7.6 us), the demodulator's outputs swung
    0.42 V apart and clipped; then the 20 kHz Butterworth pair, slower by
    about a fifth at slow_cold, undershot by 0.23 % and held the output
    outside 0.1 % until 133 us. A faster pair of second order would have
    raised the ripple that the same filter must take off. The filter is now
    of third order: the demodulator's current charges C4 and flows through
    R4 into a multiple-feedback pair with a small R3, so the input nodes
    hardly move, and the pair's Q is 0.66, so it does not undershoot by
    0.1 %. A first try with R3 of 0.1 Mohm and C2 of 2.4 pF came back in
    81 us at slow_cold, but the gain to the sampler moved by 0.49 % against
    0.5 % (outbuf bench). With C2 3.6 pF and R3 0.15 Mohm it moved by
    0.32 %, and the recovery read 85 us at slow_cold and 64 us at fast_hot
    in the cut deck. What is left after about 60 us is a 0.2 % dip that the
    linear model of the filter does not show, while the nulling integrator
    returns from about 25 mV of trim that it reaches during the overload.
