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
a low-impedance voltage through a second-order 20 kHz Butterworth low-pass,
so the outputs drive a sampling converter. Because the band-pass passes only the fundamental of
the modulated signal, the switch spikes leave a residual of (2τ/T)²·Vs
instead of the (2τ/T)·Vs of a wide-band chopper ("Chopper Stabilization
Techniques. Part I: Chopper Amplifier Topologies Overview", section
"Residual Offset and Noise Performances", equations 14 and 15).

The band-pass centre moves with process and temperature (at code 16 it lies
at 183, 228 and 290 kHz at slow_cold, typical and fast_hot in the band-pass
bench of the CI run of section 4), so the IP tunes it after every reset. The input is switched to a 5 mV
calibration voltage, and a successive approximation on the quadrature output
sets a 5-bit capacitor bank to the code nearest zero phase at 250 kHz. The
search takes 162.5 us.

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
   INP -+-[chop_in]--[gain_stage x10]--[bandpass Q5 T4..T0]--+-[demod I]--[outbuf 20 kHz]--> OUTP/OUTN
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
the `signoff run` that .ci/run made on a clean clone of commit e6cfb93 where
that run had finished (chain and startup at three corners, offset at
typical), and otherwise from the complete CI run of commit 320e5cd, before
this design's changes to the band-pass, demodulator and output stage. Runs
marked sim are `signoff sim` runs of one bench on the circuits of commit
be64e51, the present design. Make targets are records outside CI
(doc/records.rst), on the commits named there.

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
     - 102.16
     - 103.22
     - 103.22
     - V/V
     - extracted core
     - CI, chain
   * - Gain at 5 kHz
     - after calibration
     - 99.40
     - 101.13
     - 101.13
     - V/V
     - extracted core
     - CI, chain
   * - Full-scale error
     - ±5 mV, share of 0.5 V
     - 2.18
     - 3.22
     - 3.22
     - %
     - extracted core
     - CI, chain
   * - Input offset
     - after calibration, 15 samples
     - -0.67
     - 0.74
     - 4.26
     - uV
     - extracted core
     - CI, offset
   * - Input offset
     - after calibration, 20 samples at slow_cold
     - -1.48
     -
     - 2.55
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
     - 5 samples at typical, 18 at slow_cold
     - 100.70
     - 103.57
     - 103.87
     - V/V
     - extracted core
     - CI, offset (typical); make mismatch
   * - Output common mode
     - full scale, less VDD/2, 5 samples at typical, 18 at slow_cold
     - -4.68
     - -0.25
     - 1.28
     - mV
     - extracted core
     - CI, offset (typical); make mismatch
   * - End-point nonlinearity
     - -5 to +5 mV, share of the span
     - 0.0034
     - 0.011
     - 0.011
     - %
     - extracted core
     - sim, linearity (slow_cold; typical on commit 7595a86)
   * - Overload recovery
     - -20 mV to +5 mV, to 0.1 % of the settled output
     -
     -
     - 131
     - us
     - extracted core
     - sim, linearity (slow_cold)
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
     - sim, noise (commit b04b272)
   * - Chopped input noise density
     - 10 Hz to 5 kHz
     - 31.7
     - 34.7
     - 36.4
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
     - 56.5
     - 60.1
     - 64.0
     - deg
     - extracted core
     - CI, loops
   * - Phase margin, gain stage CM loop
     -
     - 59.4
     - 60.4
     - 62.3
     - deg
     - extracted core
     - CI, loops
   * - Phase margin, filter loops
     - worst of band-pass and demodulators
     - 52.3
     - 52.3
     - 62.2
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
     - 4.42
     - 4.42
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
     - 4.94
     - 5.01
     - 5.05
     -
     - schematic
     - CI, bandpass
   * - Band-pass centre, code 0
     -
     - 284.5
     - 353.9
     - 450.7
     - kHz
     - schematic
     - CI, bandpass
   * - Band-pass centre, code 31
     -
     - 136.8
     - 170.4
     - 217.3
     - kHz
     - schematic
     - CI, bandpass
   * - In-phase path output offset
     - demodulator and output stage, no input, 15 samples
     - -0.310
     -
     - 0.002
     - mV
     - schematic
     - CI, demod
   * - Gain change, 10 Mohm load
     - against 1 pF, across the outputs
     - -0.00003
     - -0.00001
     - -0.00001
     - %
     - schematic
     - CI, outbuf
   * - Gain change, converter load
     - 1 pF a side sampled at 1 MHz, against 1 pF
     - 0.188
     - 0.204
     - 0.281
     - %
     - schematic
     - sim, outbuf
   * - Sampler settling error
     - end of the 500 ns phase, share of the output
     - 0.0119
     - 0.0119
     - 0.0207
     - %
     - schematic
     - sim, outbuf
   * - Output ripple, rms
     - full scale, 1 pF, share of the output
     - 0.055
     - 0.075
     - 0.116
     - %
     - schematic
     - sim, outbuf
   * - Spread of the converter's samples
     - p-p within a chop period, ±5 mV, share of the mean
     - 0.063
     - 0.078
     - 0.263
     - %
     - extracted core
     - CI, chain
   * - Output stage offset
     - inputs open, 15 samples
     - -0.042
     -
     - 0.005
     - mV
     - schematic
     - CI, demod
   * - Phase margin, output stage DM loop
     - sampler as load
     - 69.1
     - 73.4
     - 79.6
     - deg
     - schematic
     - sim, loops
   * - Phase margin, output stage CM loop
     - sampler as load
     - 62.8
     - 66.2
     - 68.1
     - deg
     - schematic
     - sim, loops
   * - Phase margin, offset-nulling loop
     - 
     - 85.2
     - 85.7
     - 86.3
     - deg
     - schematic
     - CI, loops
   * - Phase margin, demodulator CM loop
     - through the output stage
     - 92.2
     - 92.9
     - 93.7
     - deg
     - schematic
     - sim, loops
   * - Model gain
     - at the model's code
     - 102.48
     - 104.31
     - 104.31
     - V/V
     - model
     - CI, model
   * - Model gain less transistor gain
     - share of the transistor gain
     - 0.49
     - 0.81
     - 1.22
     - %
     - model, extracted core
     - CI, model
   * - Spike residual
     - worst of 5 samples at typical; 0.10 uV for a wide-band chopper
     -
     - 2.4e-5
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
run on earlier commits, before the output stage (doc/records.rst), and were
not repeated on commit 320e5cd. The output stage's rows come from the outbuf
bench (the in-phase path from a node-1 source at full scale under its three
loads) and from the demod bench (its own offset with its inputs open).

5 Typical performance curves
============================

The curves below are drawn by doc/img/plots.py (`make plots`) from the
records of `make records` and `make mismatch` and from the run folders of the
CI run of commit bd065ff, before the output stage and before this design's
changes to the band-pass, demodulator and output stage, with 1 pF on each
output. They were not redrawn for this design. The source of each is
printed in its lower corner.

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
spike bench (0.43 mV). That bench measured a time constant of 0.28 to
0.78 ns.

.. image:: img/residual.png

The plot script also draws the calibrated gain and the output common mode
of every mismatch sample and the linearity bench's staircase and overload
(gain_spread.png, common_mode.png and linearity.png) from a CI run's
folders. No complete CI run of this design existed when this datasheet was
written, so those curves are not yet drawn.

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

6.3 Recalibration after a temperature change
--------------------------------------------

The tuning holds for the temperature at which it was made. RST_N must be
pulsed again after a temperature change of 16 C or more. The band-pass phase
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
output's chopping ripple is filtered to second order (20 kHz Butterworth),
so an unsynchronized converter sees it as a small rms noise, and a converter
clocked from CLK sees it as a spread of its samples within each chop period.
The output offset of the stage is nulled by a chopper-stabilized loop
clocked by PH, so it adds tens of microvolts at the output, a fraction of a
microvolt at the input. The demodulator's output current is the current of
a resistor from a regulated node to its follower's output, and the output
stage's transimpedance R2 is of the same res_high_po width, so the gain is
set by resistor ratios and no mirror enters it. The output common mode is
held at VCM (VDD/2) by the output stage's common-mode loop, whose error
amplifier integrates the difference, so a converter that resets to its own
mid-rail takes only a few millivolts of common-mode step. Over the 18
samples of the mismatch record at slow_cold it sat -4.7 to +0.8 mV from
VDD/2 at full scale.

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
and reads the converter's samples; its end-point nonlinearity was 0.0034 %
of the span at slow_cold (a `signoff sim` of the circuits of commit
be64e51), and 0.011 % at typical on commit 7595a86, before the
demodulator's change (Figure 10 is drawn from the CI run once it has all
three corners). A bridge that goes beyond
full scale saturates the path: node 1 clips near twice full scale and the
sampled output near -1.36 V differential at slow_cold. After four times full
scale the output is back within 0.1 % of its settled value 131 us after the
bridge returns at slow_cold, in the same run. The 20 kHz
output filter sets that time, because it settles linearly from the clipped
output, and its poles sit lowest at slow_cold, where the recovery misses the
project's 100 us.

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

The CI run of section 4 took 12,803 CPU s (3.56 CPU hours) and 30.1 minutes
of wall time on eight cores for the whole of .ci/run, so a two-core machine
needs about 107 minutes. Each bench runs one ngspice thread. The table below
gives the wall time of each run, read from its run folder in that CI run
with the machine full, which is close to its CPU time. Mismatch benches give
the range over their five samples.

.. list-table::
   :header-rows: 1
   :widths: 16 20 21 21 22

   * - Bench
     - Simulated
     - typical
     - slow_cold
     - fast_hot
   * - chain
     - 458.5 us and .ac
     - 731 s
     - 702 s
     - 712 s
   * - offset
     - 344 us
     - 478 to 498 s
     - 502 to 522 s
     - 516 to 540 s
   * - model
     - .ac and 184 us
     - 367 s
     - 385 s
     - 345 s
   * - outbuf
     - 120 us, three copies
     - 114 s
     - 122 s
     - 120 s
   * - model_blocks
     - .ac
     - 82 s
     - 77 s
     - 65 s
   * - startup
     - 40 us
     - 46 s
     - 49 s
     - 48 s
   * - demod
     - 200 us
     - 39 to 45 s
     - 37 to 47 s
     - 39 to 47 s
   * - noise
     - .noise
     - 35 s
     - 40 s
     - 30 s
   * - loops
     - .ac
     - 28 s
     - 29 s
     - 26 s
   * - bandpass, chop_in
     - .ac, .op
     - 3 s or less
     - 3 s or less
     - 3 s or less
   * - flow
     - stock flow, two threads
     - 75 s
     -
     -
   * - logic
     - Icarus
     - 6 s
     -
     -

The three planted faults of this configuration took 143 s. The current
bench (`make current`) carries no row, so `signoff run` does not run it.
