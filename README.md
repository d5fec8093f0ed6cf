<!-- ------------------------------------------------------------------------
     README.md  naichop chopper-stabilized bridge amplifier
     ------------------------------------------------------------------------ -->

# naichop

## 1 Description

naichop is a chopper-stabilized bridge-sensor amplifier for SKY130 with a
gain of 100 V/V on a ±5 mV bridge. The input is modulated at 250 kHz, gained
by ten in a fully differential folded-cascode stage and filtered by a gm-C
band-pass of Q 5 centred on the chopping frequency. A current-mode
demodulator returns the signal to baseband. Because the band-pass passes only
the fundamental of the modulated signal, the spikes of the input switches
leave a residual of (2τ/T)²·Vs instead of the wide-band (2τ/T)·Vs.

The band-pass centre moves with process and temperature, so it is tuned after
every reset. The input is switched to a 5 mV calibration voltage, and a
successive approximation sets a 5-bit capacitor bank, eight chop periods a
step. A quadrature demodulator integrates its output current over the last
two chop periods of each step, so the 500 kHz ripple integrates to zero and
no slow low-pass delays the reading, and a StrongARM comparator reads the
sign of the band-pass phase at 250 kHz at the end of that window. A half-LSB
unit that is off during the search makes the result the code nearest zero
phase.

The analog blocks are hand-written SPICE subcircuits in ip/ on
nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and res_high_po. The input
modulator and the gain stage are drawn in Magic from the kit's device
generators (layout/), and every bench simulates their extracted netlists. The
controller is synthesisable SystemVerilog in rtl/ and enters the
testbenches through d_cosim with Verilator, and the stock OpenROAD flow
places and routes it on sky130_fd_sc_hd (flow/). A Python model of gain,
detuning, spike residual and chopped noise (model/naichop_model.py) takes its
parameters from block runs at each corner.

The datasheet, with pins, electrical characteristics, curves, operation,
application information, layout and simulation cost, is doc/datasheet.rst.

## 2 Block diagram

The blocks are connected as shown below.

```
 CALP/CALN (5 mV)
      |
 INP -+-[chop_in]--[gain_stage x10]--[bandpass Q5 T4..T0]--+-[demod I]----------> OUTP/OUTN
 INN -+     ^ PH, CAL                     node 1            +-[demod_q, integrate]--[comparator]--> CMP
            |                                                    ^ PQ, DUMP          ^ STROBE
 CLK, RST_N, CAL_EN --[naichop_ctrl]-- PH PQ CAL T4..T0 STROBE DUMP DONE --[drivers]
 IBIAS 10 uA --[bias]-- tail currents, VCM
```

## 3 Results

Every figure below was printed, at the corner named, by the whole `signoff
run` that .ci/run made on a clean clone of commit bd065ff (2026-12-25), which
ended SIGNOFF PASS for both configurations. In that run the modulator and the
gain stage are simulated as extracted from their layout (Magic's extraction
with parallel fingers merged) and every other block as a schematic with
junction areas and estimated wire loads; chop_in_ron is the modulator alone,
extracted. The model rows are the model on block runs of the same netlists,
compared with a whole-circuit transient. Each row gives the bench that made
the figure. Rows of the offset and demod benches give the smallest and
largest of five fixed-seed mismatch samples.

| Figure                          | Limit            | typical         | slow_cold       | fast_hot        | Bench        |
|---------------------------------|------------------|-----------------|-----------------|-----------------|--------------|
| fullscale_error_pct (%)         | ≤ 10             | 3.25            | 1.65            | 1.81            | chain        |
| gain_dc (V/V)                   | 90 to 110        | 103.03          | 101.24          | 101.70          | chain        |
| gain_5k (V/V)                   | 90 to 110        | 100.79          | 99.23           | 99.53           | chain        |
| idd_ua (uA)                     | ≤ 400, typical   | 336.06          | 284.85          | 394.72          | chain        |
| cal_time_us (us)                | ≤ 200            | 162.5           | 162.5           | 162.5           | chain        |
| cal_code, ac_code               |                  | 12, 12          | 4, 4            | 23, 23          | chain        |
| code_error_lsb (LSB)            | -1 to 1          | 0               | 0               | 0               | chain        |
| q_settle_lsb (LSB)              | ≤ 0.15 (own)     | 0.032           | 0.029           | 0.087           | chain        |
| q_dump_lsb (LSB)                | ≤ 0.05 (own)     | 0.006           | 0.012           | 0.005           | chain        |
| vos_uv (uV)                     | -30 to 30        | -1.73 to 1.23   | -1.48 to 1.81   | -2.31 to 1.57   | offset       |
| gain_cal (V/V)                  |                  | 100.8 to 109.0  | 98.8 to 109.6   | 100.6 to 105.8  | offset       |
| vos_out_mv (mV)                 | ±0.5 (own)       | -0.133 to 0.090 | -0.128 to 0.085 | -0.172 to 0.117 | demod        |
| en_250k_nv (nV/rtHz)            | ≤ 40             | 31.19           | 28.45           | 32.76           | noise        |
| pm_gain_dm_deg (deg)            | ≥ 50             | 60.1            | 56.5            | 64.0            | loops        |
| pm_gain_cm_deg (deg)            | ≥ 50             | 60.4            | 62.3            | 59.4            | loops        |
| pm_filter_deg (deg)             | ≥ 50             | 52.3            | 58.1            | 62.2            | loops        |
| t0_gain_dm                      | ≥ 14 (own)       | 19.2            | 23.6            | 15.5            | loops        |
| settle_us (us)                  | ≤ 20             | 1.12            | 2.22            | 1.07            | startup      |
| ron_n_ohm (ohm)                 | ≤ 200 (own)      | 38.2            | 157.9           | 25.9            | chop_in      |
| bp_q                            | 4.5 to 5.5 (own) | 5.01            | 5.05            | 4.94            | bandpass     |
| gain_model (V/V)                |                  | 104.30          | 103.10          | 102.46          | model        |
| gain_transistor (V/V)           |                  | 103.34          | 101.53          | 101.79          | model        |
| gain_error_pct (%)              | -2 to 2          | 0.92            | 1.55            | 0.67            | model        |
| gain_model (V/V)                | 90 to 110 (own)  | 104.30          | 103.10          | 102.46          | model_blocks |
| cases, failures                 | ≥ 32, 0          | 75, 0           |                 |                 | logic        |
| unknown_outputs                 | 0                | 0               |                 |                 | logic        |
| route_violations                | 0                | 0               |                 |                 | flow         |
| setup, hold slack, slow (ns)    | ≥ 0              | 20.02, 0.669    |                 |                 | flow         |
| setup, hold slack, fast (ns)    | ≥ 0              | 19.99, 0.166    |                 |                 | flow         |

The same run of signoff/naichop_core.toml judged the drawn cells alone on
Magic's own extraction: zero DRC errors in both decks, both cells matched in
LVS, and the core rows on the gain stage's loops were met at the three
corners. All four planted faults were caught: the band-pass damping
resistors at half length took bandpass_q to 3.57 to 3.59, a modulator gate
wired to the wrong drive failed LVS, the in-phase demodulator's load at half
length took the model's gain to 51.3 to 52.2 V/V, and the search's keep
decision inverted failed 73 of the 75 logic cases.

Every row of the specification is met at every corner. The offset stretch
of 10 uV is met at every corner and the noise stretch of 25 nV/rtHz at none.
The rows marked own are the project's, from the design review. The
datasheet (doc/datasheet.rst) gives the electrical characteristics with the
records outside CI, the curves, operation, application information and
layout, and doc/records.rst gives the records themselves.

### Supply current by block

The table below gives each block's current from VDD at typical, from the
operating point of the `current` bench (bridge at zero, code 12, switches
held still as after calibration). The bias block's figure includes the four
10 uA references that it sources into the other blocks' own diodes. The
switching current of the drivers is not in an operating point, and is the
difference to the chain's transient mean (idd_ua).

| Block         | Instance | typical (uA) |
|---------------|----------|--------------|
| bias          | XBIAS    | 57.16        |
| gain_stage    | XGAIN    | 148.1        |
| bandpass      | XBP      | 118.1        |
| demod         | XDMI     | 5.88         |
| demod_q       | XDMQ     | 5.88         |
| comparator    | XCMP     | 0.001        |
| drivers       | XDRV     | 0.012        |
| chop_in       | XCHOP    | 0.000        |
| total         |          | 335.2        |

The chain's transient mean at typical was 336.06 uA in the CI run of
commit bd065ff. The typical total is held to 385 uA as the output stage and
the high-impedance input are added, against the specification's 400 uA.

## 4 Use

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic,
netgen, KLayout, OpenROAD with its stock flow in $FLOW_HOME, Python 3 with
its venv module, and `signoff`, the sign-off command of this workplace, as a
tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the pending list (signoff/pending).

Every target that runs Python first makes a virtual environment in
build/venv with numpy and pytest from PyPI, and puts its bin first on the
PATH of its commands, so the benches' scripts run in it as well. It is built
by the first python3 on the PATH, or by the one that
`make HOSTPY=/usr/bin/python3 ...` names.

The drawn cells are built from their Magic scripts, extracted, and their
parallel fingers merged for simulation by:

```
make layout
```

One bench at one corner is run by `make BENCH CORNER=slow_cold`, for example
`make offset CORNER=fast_hot`, the extracted gain stage's loops by
`make core_loops`, and the controller's bench and flow by `make logic` and
`make flow`. `make current` prints the supply current of each block at the
operating point after calibration. The tests of the project's measurement
scripts and model are run by `make test`. The check that CI makes, the tests
and then `signoff run` of signoff/naichop_core.toml and signoff/naichop.toml,
is run by `make ci`, and .ci/run installs what it needs first.

The records outside CI are made by the targets below, and their results are
kept in doc/records.rst.

| Target        | What it runs                                                        |
|---------------|---------------------------------------------------------------------|
| crossings     | short benches at three crossings, the chain at both f0 extremes     |
| qstep         | the quadrature reading after a code step from 8 to 4                |
| temperature   | calibration at one temperature, gain and offset 10 C away           |
| mismatch      | the offset bench on 20 fixed-seed samples at slow_cold              |
| precal        | the offset at code 16 before calibration, five samples a corner     |
| records       | the model's records: code, frequency, temperature, noise, spikes    |
| plots         | the datasheet's curves (installs matplotlib in build/venv)          |
| layout-images | the PNGs of the drawn cells in doc/img                              |

## 5 Simulation cost

The CI run of section 3 took 7,081 CPU s (1.97 CPU hours) and 16.5 minutes of
wall time on eight cores, inside the budget of 3.5 CPU hours and the aim of
30 minutes. The datasheet, section 9, gives the cost of every bench. Three
changes made room for the model bench: the chain's bank sweep runs on its
own after the whole-circuit transient, which a 120 us probe showed 27 %
cheaper without the sweep's copy of the gain stage and band-pass; the offset
at code 16 before calibration left the offset bench for `make precal`; and
the offset bench reads the calibrated gain first, right after DONE, and ends
at 296 us instead of 440 us. The earlier CI runs of commits 6d78384 and
95b4366 took 14,971 and 15,898 CPU s, their chains 1,358 to 1,488 s each
against 507 to 515 s here. By those runs' own figures the changes save about
4,500 s and the new benches add about 800 s, so they explain about 3,700 of
the 7,900 s between the runs. The rest is not explained by any change of the
project, and its cause is not known: the offset bench ran at 0.96 to 1.0 s
per simulated microsecond in this run, against 1.25 to 1.75 in the run of
commit 6d78384, on decks that differ only in their bridge waveform and
length.

## 6 Deviations and open items

The design departs from its plan in the points below.

- The band-pass does not use its VCM pin. Both of its common modes follow a
  reference of 0.57 VDD made in the block, which gives the transconductor
  pairs room at slow_cold.
- The band-pass damping is a resistor across node 1 instead of a damping
  transconductor.
- The band-pass transconductors reach Gm·R of 0.75 to 0.78 (the share of
  their input across the degeneration), short of the 0.91 that the planned
  gm·R of 10 would give. Each resistor was sized to the simulated
  transconductance instead.
- The quadrature demodulator integrates and dumps (DUMP, a controller output
  that the plan did not have) instead of filtering with an RC low-pass.
- The model is small-signal. At ±5 mV it lies 0.7 to 1.5 % above the
  transistors, and a ±1 mV run at slow_cold showed that about 1.2 % of that
  is compression at full scale (doc/failures.rst, section 7).
- Offsets printed before commit bd065ff, in earlier CI runs and in the
  mismatch record of doc/records.rst section 4, carry 0.4 to 0.5 uV of
  settling in the zero reading.
- The controller's fast timing uses the kit's fastest sky130_fd_sc_hd view,
  1.95 V, below the supply's 1.98 V. CAL_EN has no synchronizer and must be
  steady across the release of RST_N.
- The input noise meets the row of 40 nV/rtHz but not the stretch of 25 at
  any corner. No attempt at the stretch has been made.
- The band-pass, demodulators, comparator, bias and drivers are not drawn.
