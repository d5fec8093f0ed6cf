.. ---------------------------------------------------------------------------
.. datasheet.rst  naichop chopper-stabilized bridge amplifier
.. ---------------------------------------------------------------------------

===================================================
naichop chopper-stabilized bridge amplifier, SKY130
===================================================

1 Description
=============

naichop amplifies a ±5 mV resistive bridge by 100 V/V with a residual input
offset of a few microvolts. The input is chopped at 250 kHz, gained by ten in
a fully differential folded-cascode stage, and filtered by a gm-C band-pass
of Q 5 centred on the chop frequency before a current-mode demodulator
returns it to baseband. An output stage converts the demodulated current to
a low-impedance voltage through a third-order low-pass of 27 kHz, so the
outputs drive a sampling converter. Because the band-pass passes only the fundamental of
the modulated signal, the switch spikes leave a residual of (2τ/T)²·Vs
instead of the (2τ/T)·Vs of a wide-band chopper ("Chopper Stabilization
Techniques. Part I: Chopper Amplifier Topologies Overview", section
"Residual Offset and Noise Performances", equations 14 and 15).

The band-pass centre moves with process, supply and temperature (at code 16 it
lies at 183, 228 and 290 kHz at slow_cold, typical and fast_hot in the
band-pass bench of the CI run of section 4), so the IP tunes it after every
reset, and a reset is needed again after the supply or the temperature has
moved (section 6.3). The input is switched to a 5 mV calibration voltage, and
a successive approximation on the quadrature output sets a 5-bit capacitor
bank to the code nearest zero phase at 250 kHz. The search takes 162.5 us.

The analog blocks are hand-written SPICE on nfet_01v8, nfet_01v8_lvt,
pfet_01v8, cap_mim_m3_1 and res_high_po. The input modulator and the gain
stage are drawn in Magic, and every figure of the circuit below is simulated
with their extracted netlists. The controller is synthesisable
SystemVerilog, simulated with the circuit through d_cosim and placed and
routed on sky130_fd_sc_hd by the stock OpenROAD flow.

2 Block diagram
===============

The blocks are connected as shown below.

::

   CALP/CALN (5 mV)
        |
   INP -+-[chop_in]--[gain_stage x10]--[bandpass Q5 T4..T0]--+-[demod I]--[outbuf 27 kHz]--> OUTP/OUTN
   INN -+     ^ PH, CAL                     node 1            +-[demod_q, integrate]--[comparator]--> CMP
              |                                                    ^ PQ, DUMP          ^ STROBE
   CLK, RST_N, CAL_EN --[naichop_ctrl]-- PH PQ CAL T4..T0 STROBE DUMP DONE --[drivers]
   IBIAS 10 uA --[bias]-- tail currents, VCM

3 Pins
======

The pins of the IP, analog top level and controller together, are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V, -40 C to 85 C
   * - INP, INN
     - input
     - bridge, common mode VDD/2, ±5 mV full scale
   * - CALP, CALN
     - input
     - 5 mV calibration voltage at VDD/2
   * - IBIAS
     - input
     - 10 uA sunk by the IP
   * - CLK
     - input
     - 1 MHz, rail to rail
   * - RST_N
     - input
     - asynchronous reset, low active; calibration starts at its release
   * - CAL_EN
     - input
     - high: calibrate after reset; low: keep code 16
   * - OUTP, OUTN
     - output
     - in-phase output, common mode VDD/2, 100 V/V, low impedance; 1 pF to
       10 Mohm, or a converter sampling 1 pF a side
   * - DONE
     - output
     - high once calibration has finished
   * - T4..T0
     - output
     - bank code, readable

Between the controller and the analog blocks run PH and PQ (chop phases, in
phase and 90 degrees late; PH also clocks the output stage's nulling
loop), CAL (input select, half-LSB units off), T4..T0, STROBE, DUMP (quadrature integrator reset) and CMP (high when the band-pass
centre lies above 250 kHz).

4 Electrical characteristics
============================

The table below gives the figures over the three CI corners: typical (tt,
1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot
(ff, 1.98 V, 85 C, res and cap low), with the bridge at 500 ohm per arm and
the input branch of a converter on the outputs (1 pF a side sampled at
1 MHz, read on its caps). Min and max are over the corners and, where mismatch
was run, over their fixed-seed samples. Typ is the typical corner, the mean
of its samples for offsets. The view says what was simulated: extracted core
means the whole circuit on transistors with the modulator and the gain stage
as extracted from their layout and the other blocks as schematics with
junction areas and estimated wire loads. Rows whose run is CI come from
the `signoff run` that .ci/run made on a clean clone of commit 1ae2e8b
(circuits of commit e690858), in which both configurations ended SIGNOFF
PASS. Make targets are records outside CI (naichop records), on the commits
named there.

.. list-table::
   :header-rows: 1
   :widths: 24 22 8 9 8 8 11 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - View
     - Run
   * - Gain, DC
     - after calibration
     - 101.97
     - 103.27
     - 103.27
     - V/V
     - extracted core
     - CI, chain
   * - Gain at 5 kHz
     - after calibration
     - 99.55
     - 101.04
     - 101.04
     - V/V
     - extracted core
     - CI, chain
   * - Full-scale error
     - ±5 mV, share of 0.5 V
     - 1.97
     - 3.27
     - 3.27
     - %
     - extracted core
     - CI, chain
   * - Input offset
     - after calibration, 15 samples
     - -0.96
     - -0.24
     - 1.28
     - uV
     - extracted core
     - CI, offset
   * - Input offset
     - after calibration, 20 samples at slow_cold
     - -2.01
     -
     - 2.28
     - uV
     - extracted core
     - make mismatch
   * - Input offset before calibration
     - code 16, 15 samples
     - -27.71
     - 0.73
     - 20.44
     - uV
     - extracted core
     - make precal
   * - Gain before calibration
     - code 16, 15 samples
     - 6.55
     - 52.6
     - 55.84
     - V/V
     - extracted core
     - make precal
   * - Calibrated gain
     - 15 samples, and 20 at slow_cold
     - 100.86
     - 103.36
     - 103.57
     - V/V
     - extracted core
     - CI, offset; make mismatch
   * - Output common mode
     - full scale, less VDD/2, 15 samples, and 20 at slow_cold
     - -3.61
     - 0.29
     - 5.37
     - mV
     - extracted core
     - CI, offset; make mismatch
   * - End-point nonlinearity
     - -5 to +5 mV, share of the span
     - 0.0018
     - 0.0043
     - 0.0075
     - %
     - extracted core
     - CI, linearity
   * - Overload recovery
     - -20 mV to +5 mV, to 0.1 % of the settled output
     - 64
     - 76
     - 94
     - us
     - extracted core
     - CI, linearity
   * - Calibration time
     - from RST_N release
     - 162.5
     - 162.5
     - 162.5
     - us
     - extracted core
     - CI, chain
   * - Calibrated code
     - typical 12, slow_cold 4, fast_hot 23
     - 0
     - 0
     - 0
     - LSB from AC
     - extracted core
     - CI, chain
   * - Input noise density at 250 kHz
     - .noise estimate
     - 31.45
     - 34.40
     - 36.07
     - nV/rtHz
     - extracted core
     - CI, noise
   * - Chopped input noise density
     - at 1 kHz
     - 35.0
     - 38.3
     - 40.1
     - nV/rtHz
     - model
     - make records
   * - Supply current
     - typical only is bound
     - 290.0
     - 332.9
     - 381.5
     - uA
     - extracted core
     - CI, chain
   * - Phase margin, gain stage DM loop
     -
     - 56.4
     - 60.0
     - 64.0
     - deg
     - extracted core
     - CI, loops
   * - Phase margin, gain stage CM loop
     -
     - 59.3
     - 60.3
     - 62.1
     - deg
     - extracted core
     - CI, loops
   * - Phase margin, filter loops
     - worst of band-pass and demodulators
     - 61.4
     - 62.1
     - 64.8
     - deg
     - extracted core
     - CI, loops
   * - Gain stage DC loop gain
     - feedback network attached
     - 15.5
     - 19.2
     - 23.6
     -
     - extracted core
     - CI, loops
   * - Start-up settling
     - from VDD at 90 %
     - 1.13
     - 4.79
     - 4.79
     - us
     - extracted core
     - CI, startup
   * - Input switch resistance
     - nfet alone, mid-rail
     - 25.9
     - 38.2
     - 157.9
     - ohm
     - extracted
     - CI, chop_in
   * - Band-pass Q
     - code 16
     - 4.97
     - 5.00
     - 5.00
     -
     - schematic
     - CI, bandpass
   * - Band-pass centre, code 0
     -
     - 284.5
     - 354.0
     - 450.9
     - kHz
     - schematic
     - CI, bandpass
   * - Band-pass centre, code 31
     -
     - 136.8
     - 170.4
     - 217.4
     - kHz
     - schematic
     - CI, bandpass
   * - In-phase path output offset
     - demodulator and output stage, no input, 15 samples
     - -0.184
     -
     - 0.305
     - mV
     - schematic
     - CI, demod
   * - Gain change, 10 Mohm load
     - against 1 pF, across the outputs
     - -0.000002
     - 0.000001
     - 0.000009
     - %
     - schematic
     - CI, outbuf
   * - Gain change, converter load
     - 1 pF a side sampled at 1 MHz, against 1 pF
     - 0.261
     - 0.277
     - 0.319
     - %
     - schematic
     - CI, outbuf
   * - Sampler settling error
     - end of the 500 ns phase, share of the output
     - 0.0131
     - 0.0131
     - 0.0190
     - %
     - schematic
     - CI, outbuf
   * - Output ripple, rms
     - full scale, 1 pF, share of the output
     - 0.025
     - 0.043
     - 0.080
     - %
     - schematic
     - CI, outbuf
   * - Spread of the converter's samples
     - p-p within a chop period, ±5 mV, share of the mean
     - 0.081
     - 0.129
     - 0.223
     - %
     - extracted core
     - CI, chain
   * - Output stage offset
     - inputs open, 15 samples
     - -0.034
     -
     - 0.036
     - mV
     - schematic
     - CI, demod
   * - Phase margin, output stage DM loop
     - sampler as load
     - 77.2
     - 80.2
     - 85.1
     - deg
     - schematic
     - CI, loops
   * - Phase margin, output stage CM loop
     - sampler as load
     - 63.2
     - 66.4
     - 68.1
     - deg
     - schematic
     - CI, loops
   * - Phase margin, offset-nulling loop
     -
     - 84.9
     - 85.5
     - 86.2
     - deg
     - schematic
     - CI, loops
   * - Phase margin, demodulator CM loop
     - through the output stage
     - 100.6
     - 101.1
     - 102.3
     - deg
     - schematic
     - CI, loops
   * - Model gain
     - at the model's code
     - 102.10
     - 103.45
     - 103.45
     - V/V
     - model
     - CI, model
   * - Model gain less transistor gain
     - share of the transistor gain
     - 0.09
     - 0.18
     - 0.18
     - %
     - model, extracted core
     - CI, model
   * - Spike residual
     - worst of 5 samples at typical; 0.068 uV for a wide-band chopper
     -
     - 1.0e-5
     -
     - uV
     - model
     - make records
   * - Phase drift
     - band-pass at 250 kHz
     - 0.22
     -
     - 0.45
     - deg/K
     - extracted core
     - make temperature
   * - Controller slack, setup / hold
     - slow Liberty, 5 % derate
     -
     - 20.02 / 0.669
     -
     - ns
     - routed
     - CI, flow
   * - Controller slack, setup / hold
     - fast Liberty, 5 % derate
     -
     - 19.99 / 0.166
     -
     - ns
     - routed
     - CI, flow

Noise figures are estimates from .noise of a frozen circuit, because
ngspice has no periodic noise analysis and its devices are silent in
transient. The band-pass, demodulators, output stage, comparator, bias and
drivers have no layout, so no figure includes their extracted parasitics.
The crossings, the centre-frequency extremes and the temperature record were
run on earlier commits, before the output stage (naichop records, sections 1
to 3), and were not repeated on this design, save for two sets of runs on its
circuits: the noise bench at all four crossings (commit b4e5459), and the
other short benches at the fourth, ff at 1.62 V and 85 C with res and cap
high. With fast transistors at 85 C and res and cap high the noise bench reads
41.19 nV/rtHz at 1.98 V and 40.73 at 1.62 V, above the specification's 40;
that miss is on the pending list (README, section 6). The output stage's rows
come from the outbuf bench (the in-phase path from a node-1 source at full
scale under its three loads) and from the demod bench (its own offset with its
inputs open).

5 Typical performance curves
============================

The curves below are drawn by doc/img/plots.py (`make plots`) from the
records of `make records` and `make mismatch` on commit 1ae2e8b, and from the
run folders of the CI run of section 4. The source of each is printed in its
lower corner.

Figure 1 gives the calibrated gain against input frequency at the code that
the model finds nearest zero phase at each corner. It is the model on block
runs of the extracted core; the chain bench measured the 5 kHz point on the
whole circuit as in section 4.

.. image:: img/gain_frequency.png

Figure 2 gives the phase at 250 kHz from the bridge to node 1 against the
bank code (model on block runs). The search ends at the code nearest the
zero crossing of each curve.

.. image:: img/phase_code.png

Figure 3 is the calibration at typical in the chain bench of the CI run: the
bank code, the integrated quadrature output and the in-phase output. The
bridge is held at -5 mV through calibration and then read at -5 mV, +5 mV and
as a 5 kHz tone.

.. image:: img/calibration.png

Figure 4 gives the calibrated input offset of every mismatch sample: five at
each corner from the CI run and 20 at slow_cold from `make mismatch`.

.. image:: img/offset.png

Figure 5 gives the chopped input noise density that the model estimates from
.noise of the frozen path, and the gain stage's own input noise without
chopping.

.. image:: img/noise.png

Figure 6 gives the model's DC gain after calibration when the temperature
moves and the code is held.

.. image:: img/gain_temperature.png

Figure 7 gives the residual offset of the spikes against the switch time
constant for a wide-band and a band-pass base amplifier (equations 14 and 15
of the reference of section 1), with the worst differential spike of the
spike bench (0.44 mV). That bench measured a time constant of 0.02 to
0.60 ns over its five samples, 0.30 ns on average.

.. image:: img/residual.png

Figure 8 gives the calibrated gain of every mismatch sample: five at each
corner from the CI run and 20 at slow_cold from `make mismatch`.

.. image:: img/gain_spread.png

Figure 9 gives the output common mode less VDD/2 at full scale for the same
samples.

.. image:: img/common_mode.png

Figure 10 gives the linearity bench of the CI run at its three codes: the
departure of each level's reading from the end-point line (top), the
sampled output through the overload and the return to +5 mV (middle), and
the running chop-period mean after the return against the +5 mV reading,
with the ±0.1 % band of the recovery row (bottom).

.. image:: img/linearity.png

6 Operation
===========

6.1 Reset and calibration
-------------------------

While RST_N is low the code is 16, CAL and DONE are low, DUMP is high and the
divider is held. After release with CAL_EN high, CAL rises, the input turns
to CALP/CALN and the half-LSB units of the bank turn off. Each bit from T4
down to T0 is set for eight chop periods (32 us). DUMP falls eight clocks
before the strobe, so the quadrature current is integrated over exactly two
chop periods, and STROBE rises on the falling clock edge 135 degrees after
the last rising PH edge of the step. The bit is kept when CMP is high. After
the fifth decision CAL falls, the half-LSB units turn on, the input returns
to the bridge and DONE rises, 162.5 us after the release. The code then holds
until the next reset.

6.2 Calibration disabled
------------------------

With CAL_EN low at the release the chopper runs at code 16, CAL and DONE stay
low and no strobe is made. This mode serves to measure the offset before
calibration. CAL_EN has no synchronizer and must be steady across the
release of RST_N.

6.3 Recalibration after a supply or temperature change
------------------------------------------------------

The tuning holds for the supply and the temperature at which it was made.
The band-pass transconductors take their currents from resistors at VCM and
at a 0.57 VDD reference, so its centre follows the supply, and a supply that
moves across its range afterwards can take the gain below 90 V/V. RST_N
must be pulsed again after the supply has moved or the temperature has
changed by 16 C or more. The band-pass phase
moves by 0.22 to 0.45 degrees per kelvin (`make temperature`, on
transistors), and from the worst calibration of that run, a search that ended
one LSB from the code nearest zero phase at -30 C on ss, 16.5 K takes the
5 kHz gain to 90 V/V. The model, with the code held from a calibration at
each corner, puts the phase drift at 0.30 to 0.34 degrees per kelvin and
keeps the DC gain above 90 V/V for about 50 K either side of a calibration
at zero phase (Figure 6).

7 Application information
=========================

7.1 Input and source resistance
-------------------------------

Each input sees R1 (20 kohm of res_high_po) to the gain stage's summing
node through one switch of the modulator, so the differential input
resistance is about 40 kohm. The gain stage's gain is R2/(R1 + Ron + Rs),
where Rs is the bridge's resistance in each arm. The calibrated gain was
simulated with 500 ohm per arm. From the design values, not from a
simulation, every further 100 ohm per arm lowers it by about 0.5 %. The calibration divider should have about the same source
resistance as the bridge.

7.2 Output load
---------------

OUTP and OUTN are driven by the output stage, a fully differential
two-stage opamp whose loop holds them at low impedance, with its own
common-mode loop at VCM. The stage is characterized with 1 pF a side, with
10 Mohm across the outputs, and with the input branch of a switched-capacitor
converter: 1 pF a side sampled while CLK is high and reset to mid-rail while
CLK is low. A converter should take its sample at the end of a clock half
period, as that branch does, and should start once DONE is high. The
output's chopping ripple is filtered to third order (a real pole at
149 kHz ahead of a pair at 30 kHz with Q 0.66, -3 dB near 27 kHz at
typical), so an unsynchronized converter sees it as a small rms noise, and a converter
clocked from CLK sees it as a spread of its samples within each chop period.
The output offset of the stage is nulled by a chopper-stabilized loop
clocked by PH, so it adds tens of microvolts at the output, a fraction of a
microvolt at the input. The demodulator's output current is the current of
a resistor from a regulated node to its follower's output, and the output
stage's transimpedance R2 is of the same res_high_po width, so the gain is
set by resistor ratios and no mirror enters it. The output common mode is
held at VCM (VDD/2) by the output stage's common-mode loop, whose error
amplifier integrates the difference, so a converter that resets to its own
mid-rail takes only a few millivolts of common-mode step. Over the 20
samples of the mismatch record at slow_cold it sat -3.6 to +2.6 mV from
VDD/2 at full scale, and over the CI run's 15 samples -2.1 to +5.4 mV.

7.3 Supply, bias and reference
------------------------------

The IP draws 332.9 uA at typical, 290.0 uA at slow_cold and 381.5 uA at
fast_hot in the chain of the CI run of section 4; the specification bounds
the typical figure only. The output stage takes 15.2 uA of it at typical and
the bias block 2 uA more for it (`make current`, operating point).
IBIAS takes 10 uA, which every testbench feeds from a 10 uA source to VDD.
The calibration voltage of 5 mV is
divided from a 1.2 V reference by kit resistors outside the IP in the
testbench; its accuracy sets the search's input level only, not the gain.
The common mode of the outputs follows VDD/2.

7.4 Linearity and overload
--------------------------

Node 1 swings ±0.11 V a side at full scale, where the band-pass's
transconductors are far from compression. The linearity bench steps the
bridge through -5, -2.5, 0, +2.5 and +5 mV at the code nearest zero phase
and reads the converter's samples; its end-point nonlinearity was 0.0043,
0.0075 and 0.0018 % of the span at typical, slow_cold and fast_hot in the
CI run of section 4 (Figure 10). A bridge that goes beyond full scale
saturates the path: node 1 clips near twice full scale and the sampled
output near -1.58, -1.30 and -1.64 V differential. After four times full
scale, held 100 us, the output is back within 0.1 % of its settled value
76, 94 and 64 us after the bridge returns (Figure 10, bottom). The
output filter's pair has a Q of 0.66, so it hardly overshoots, and its
input node follows the output's slope only weakly: in a copy of the deck
cut to the overload at slow_cold the demodulator's outputs moved 0.34 V
differential after the return, against 0.42 V and clipping with the former
20 kHz filter. What sets the time at typical and slow_cold is a dip of about
0.3 % below the +5 mV reading 60 to 75 us after the return, which the
filter's linear model does not show; in that cut deck the output stage's
nulling integrator came back over the 40 us before the dip from the trim
that it reached while the output was clipped.

8 Layout
========

The input modulator and the gain stage are drawn by one Magic Tcl script
each (layout/chop_in.tcl, layout/gain_stage.tcl) from the kit's device
generators. The gain stage's input pair is a common-centroid ABBA row with
end dummies inside guard rings, and R1 and R2 are interleaved with dummies.
The table below gives their size.

.. list-table::
   :header-rows: 1
   :widths: 16 20 14 50

   * - Cell
     - Size (um)
     - Area (um²)
     - Checks
   * - chop_in
     - 116.0 x 27.3
     - 3167
     - zero DRC errors in KLayout's and Magic's decks, LVS matched
   * - gain_stage
     - 93.6 x 167.2
     - 15639
     - zero DRC errors in KLayout's and Magic's decks, LVS matched

The band-pass, demodulators, output stage, comparator, bias and drivers are
not drawn yet.
They are simulated as schematics with junction areas and estimated wire
loads. The routed controller occupies a die of 48.6 x 48.6 um on
sky130_fd_sc_hd, with 1130 um² of cells at 56 % utilisation, in the flow
bench of the CI run.

.. image:: img/chop_in.png

.. image:: img/gain_stage.png

9 Simulation cost
=================

The CI run of section 4 took 17,164 CPU s (4.77 CPU hours) and 52.1 minutes
of wall time on eight cores for the whole of .ci/run, so a two-core machine
needs about 143 minutes. Each bench runs one ngspice thread. The table
below gives the wall time of each run, read from its run folder in that CI
run with the machine full, which is close to its CPU time. Mismatch benches
give the range over their five samples.

.. list-table::
   :header-rows: 1
   :widths: 16 20 21 21 22

   * - Bench
     - Simulated
     - typical
     - slow_cold
     - fast_hot
   * - linearity
     - 924 us, after a bank sweep
     - 1,310 s
     - 1,295 s
     - 1,345 s
   * - chain
     - 458.5 us and .ac
     - 700 s
     - 692 s
     - 743 s
   * - offset
     - 344 us
     - 497 to 554 s
     - 497 to 524 s
     - 499 to 544 s
   * - model
     - .ac and 184 us
     - 337 s
     - 361 s
     - 355 s
   * - outbuf
     - 120 us, three copies
     - 126 s
     - 124 s
     - 129 s
   * - model_blocks
     - .ac
     - 78 s
     - 101 s
     - 79 s
   * - demod
     - 200 us, three copies
     - 56 to 64 s
     - 64 to 69 s
     - 60 to 66 s
   * - startup
     - 40 us
     - 51 s
     - 49 s
     - 53 s
   * - noise
     - .noise
     - 36 s
     - 42 s
     - 39 s
   * - loops
     - .ac
     - 30 s
     - 32 s
     - 28 s
   * - bandpass, chop_in
     - .ac, .op
     - 3 s or less
     - 3 s or less
     - 3 s or less
   * - flow
     - stock flow, two threads
     - 69 s
     -
     -
   * - logic
     - Icarus
     - 5 s
     -
     -

The three planted faults of this configuration took 151 s. The current
bench (`make current`) carries no row, so `signoff run` does not run it.
