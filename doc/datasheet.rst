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
returns it to baseband. Because the band-pass passes only the fundamental of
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
   INP -+-[chop_in]--[gain_stage x10]--[bandpass Q5 T4..T0]--+-[demod I]----------> OUTP/OUTN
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
     - in-phase output, common mode VDD/2, 100 V/V, 1 pF load each
   * - DONE
     - output
     - high once calibration has finished
   * - T4..T0
     - output
     - bank code, readable

Between the controller and the analog blocks run PH and PQ (chop phases, in
phase and 90 degrees late), CAL (input select, half-LSB units off), T4..T0,
STROBE, DUMP (quadrature integrator reset) and CMP (high when the band-pass
centre lies above 250 kHz).

4 Electrical characteristics
============================

The table below gives the figures over the three CI corners: typical (tt,
1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot
(ff, 1.98 V, 85 C, res and cap low), with the bridge at 500 ohm per arm and
1 pF on each output. Min and max are over the corners and, where mismatch
was run, over their fixed-seed samples. Typ is the typical corner, the mean
of its samples for offsets. The view says what was simulated: extracted core
means the whole circuit on transistors with the modulator and the gain stage
as extracted from their layout and the other blocks as schematics with
junction areas and estimated wire loads. CI is the whole `signoff run` that
.ci/run made on a clean clone of commit bd065ff; make targets are records
outside CI (doc/records.rst).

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
     - 101.24
     - 103.03
     - 103.03
     - V/V
     - extracted core
     - CI, chain
   * - Gain at 5 kHz
     - after calibration
     - 99.23
     - 100.79
     - 100.79
     - V/V
     - extracted core
     - CI, chain
   * - Full-scale error
     - ±5 mV, share of 0.5 V
     - 1.65
     - 3.25
     - 3.25
     - %
     - extracted core
     - CI, chain
   * - Input offset
     - after calibration, 15 samples
     - -2.31
     - 0.42
     - 1.81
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
     - 15 mismatch samples
     - 98.77
     -
     - 109.60
     - V/V
     - extracted core
     - CI, offset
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
     - 28.45
     - 31.19
     - 32.76
     - nV/rtHz
     - extracted core
     - CI, noise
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
     - 284.9
     - 336.1
     - 394.7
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
     - 1.07
     - 1.12
     - 2.22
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
   * - Demodulator output offset
     - no input, 15 samples
     - -0.172
     -
     - 0.117
     - mV
     - schematic
     - CI, demod
   * - Model gain
     - at the model's code
     - 102.46
     - 104.30
     - 104.30
     - V/V
     - model
     - CI, model
   * - Model gain less transistor gain
     - share of the transistor gain
     - 0.67
     - 0.92
     - 1.55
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
transient. The band-pass, demodulators, comparator, bias and drivers have no
layout, so no figure includes their extracted parasitics. The crossings, the
centre-frequency extremes and the temperature record were run on earlier
commits with the same circuits (doc/records.rst) and were not repeated on
commit bd065ff.

5 Typical performance curves
============================

The curves below are drawn by doc/img/plots.py (`make plots`) from the
records of `make records` and `make mismatch` and from the run folders of the
CI run of section 4. The source of each is printed in its lower corner.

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

OUTP and OUTN are the load resistors of a current-mode demodulator, about
0.8 Mohm per side to the output common mode, with a capacitor across them
that sets the output pole. They must drive a high-impedance input, such as a
sampling ADC, with 1 pF or less per side. A resistive load RL across the
outputs scales the gain by RL/(RL + 1.6 Mohm), and more capacitance lowers
the gain at 5 kHz. The 0.8 Mohm follows from the demodulator's held gain and
transconductance in the model bench's block run at typical.

7.3 Supply, bias and reference
------------------------------

The IP draws 336 uA at typical, 285 uA at slow_cold and 395 uA at fast_hot.
IBIAS takes 10 uA, which every testbench feeds from a 10 uA source to VDD.
The calibration voltage of 5 mV is
divided from a 1.2 V reference by kit resistors outside the IP in the
testbench; its accuracy sets the search's input level only, not the gain.
The common mode of the outputs follows VDD/2.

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

The band-pass, demodulators, comparator, bias and drivers are not drawn yet.
They are simulated as schematics with junction areas and estimated wire
loads. The routed controller occupies a die of 48.6 x 48.6 um on
sky130_fd_sc_hd, with 1130 um² of cells at 56 % utilisation, in the flow
bench of the CI run.

.. image:: img/chop_in.png

.. image:: img/gain_stage.png

9 Simulation cost
=================

The CI run of section 4 took 7,081 CPU s (1.97 CPU hours) and 16.5 minutes
of wall time on eight cores for the whole of .ci/run, so a two-core machine
needs about an hour. Each bench runs one ngspice thread. The table below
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
     - 530 us and .ac
     - 515 s
     - 512 s
     - 507 s
   * - offset
     - 296 us
     - 283 to 295 s
     - 283 to 292 s
     - 288 to 297 s
   * - model
     - .ac and 140 us
     - 178 s
     - 174 s
     - 184 s
   * - model_blocks
     - .ac
     - 39 s
     - 37 s
     - 37 s
   * - startup
     - 40 us
     - 22 s
     - 21 s
     - 23 s
   * - noise
     - .noise
     - 20 s
     - 19 s
     - 20 s
   * - demod
     - 140 us
     - 11 to 12 s
     - 12 to 14 s
     - 12 to 14 s
   * - loops
     - .ac
     - 10 s
     - 8 s
     - 7 s
   * - bandpass, chop_in
     - .ac, .op
     - 1 s or less
     - 1 s or less
     - 1 s or less
   * - flow
     - stock flow, two threads
     - 69 s
     -
     -
   * - logic
     - Icarus
     - 7 s
     -
     -

The three planted faults of this configuration took 78 s and the drawn
core's configuration (DRC, LVS, extraction, its loops and its fault) about
15 s.
