<!-- ------------------------------------------------------------------------
     README.md  naichop chopper-stabilized bridge amplifier
     ------------------------------------------------------------------------ -->

# naichop

## 1 Description

naichop is a chopper-stabilized bridge-sensor amplifier for SKY130 with a
gain of 100 V/V on a ±5 mV bridge. The input is modulated at 250 kHz, gained
by ten in a fully differential folded-cascode stage and filtered by a gm-C
band-pass of Q 5 centred on the chopping frequency. A current-mode
demodulator returns the signal to baseband as a current, and an output stage
turns it into a low-impedance voltage through a second-order 20 kHz
Butterworth low-pass, so the outputs drive a sampling converter without the
chopping ripple. Because the band-pass passes only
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
 INP -+-[chop_in]--[gain_stage x10]--[bandpass Q5 T4..T0]--+-[demod I]--[outbuf 20 kHz]--> OUTP/OUTN
 INN -+     ^ PH, CAL                     node 1            +-[demod_q, integrate]--[comparator]--> CMP
            |                                                    ^ PQ, DUMP          ^ STROBE
 CLK, RST_N, CAL_EN --[naichop_ctrl]-- PH PQ CAL T4..T0 STROBE DUMP DONE --[drivers]
 IBIAS 10 uA --[bias]-- tail currents, VCM
```

## 3 Results

Every figure below was printed, at the corner named, by the whole `signoff
run` that .ci/run made on a clean clone of commit 320e5cd (2026-12-25), which
ended SIGNOFF PASS for both configurations. In that run the modulator and the
gain stage are simulated as extracted from their layout (Magic's extraction
with parallel fingers merged) and every other block as a schematic with
junction areas and estimated wire loads; chop_in_ron is the modulator alone,
extracted. The whole-circuit benches (chain, offset, the model's transient)
load OUTP and OUTN with a converter's input branch, 1 pF a side sampled at
1 MHz, and read its caps at the end of each sampling phase. The outbuf bench
runs the in-phase path from a node-1 source under its three loads. The model
rows are the model on block runs of the same netlists, compared with a
whole-circuit transient. Each row gives the bench that made the figure. Rows
of the offset and demod benches give the smallest and largest of five
fixed-seed mismatch samples.

| Figure                          | Limit            | typical         | slow_cold       | fast_hot        | Bench        |
|---------------------------------|------------------|-----------------|-----------------|-----------------|--------------|
| fullscale_error_pct (%)         | ≤ 10             | 3.35            | 1.81            | 2.02            | chain        |
| gain_dc (V/V)                   | 90 to 110        | 103.33          | 101.80          | 102.00          | chain        |
| gain_5k (V/V)                   | 90 to 110        | 101.29          | 99.24           | 100.14          | chain        |
| ripple_pct (%)                  | ≤ 0.3 (own)      | 0.086           | 0.196           | 0.061           | chain        |
| idd_ua (uA)                     | ≤ 400, typical   | 353.67          | 301.97          | 412.90          | chain        |
| idd_ua, budget (uA)             | ≤ 385 (own)      | 353.67          |                 |                 | chain        |
| cal_time_us (us)                | ≤ 200            | 162.5           | 162.5           | 162.5           | chain        |
| cal_code, ac_code               |                  | 12, 12          | 4, 4            | 23, 23          | chain        |
| code_error_lsb (LSB)            | -1 to 1          | 0               | 0               | 0               | chain        |
| q_settle_lsb (LSB)              | ≤ 0.15 (own)     | 0.032           | 0.029           | 0.087           | chain        |
| q_dump_lsb (LSB)                | ≤ 0.05 (own)     | 0.006           | 0.012           | 0.005           | chain        |
| vos_uv (uV)                     | -30 to 30        | -0.11 to 3.15   | -0.67 to 2.58   | 0.19 to 4.26    | offset       |
| gain_cal (V/V)                  |                  | 97.2 to 105.4   | 92.9 to 105.7   | 96.8 to 102.5   | offset       |
| vos_out_mv (mV)                 | ±0.5 (own)       | -0.216 to -0.026 | -0.310 to 0.002 | -0.185 to -0.048 | demod       |
| outbuf_vos_mv (mV)              | ±0.3 (own)       | -0.027 to -0.005 | -0.042 to 0.002 | -0.031 to 0.005 | demod       |
| gain_change_10meg_pct (%)       | ±0.5 (own)       | -0.00001        | -0.00003        | -0.00001        | outbuf       |
| gain_change_sampler_pct (%)     | ±0.5 (own)       | 0.132           | 0.167           | 0.125           | outbuf       |
| settle_error_pct (%)            | ≤ 0.05 (own)     | 0.0058          | 0.0085          | 0.0122          | outbuf       |
| ripple_rms_pct (%)              | ≤ 0.3 (own)      | 0.081           | 0.060           | 0.123           | outbuf       |
| en_250k_nv (nV/rtHz)            | ≤ 40             | 31.19           | 28.45           | 32.76           | noise        |
| pm_gain_dm_deg (deg)            | ≥ 50             | 60.1            | 56.5            | 64.0            | loops        |
| pm_gain_cm_deg (deg)            | ≥ 50             | 60.4            | 62.3            | 59.4            | loops        |
| pm_filter_deg (deg)             | ≥ 50             | 52.3            | 58.1            | 62.2            | loops        |
| pm_outbuf_dm_deg (deg)          | ≥ 60 (own)       | 72.3            | 79.2            | 67.8            | loops        |
| pm_outbuf_cm_deg (deg)          | ≥ 60 (own)       | 67.4            | 69.2            | 64.1            | loops        |
| pm_outbuf_null_deg (deg)        | ≥ 60 (own)       | 85.7            | 85.2            | 86.3            | loops        |
| pm_demod_cm_deg (deg)           | ≥ 60 (own)       | 99.2            | 99.9            | 98.9            | loops        |
| t0_gain_dm                      | ≥ 14 (own)       | 19.2            | 23.6            | 15.5            | loops        |
| settle_us (us)                  | ≤ 20             | 0.91            | 1.78            | 0.93            | startup      |
| ron_n_ohm (ohm)                 | ≤ 200 (own)      | 38.2            | 157.9           | 25.9            | chop_in      |
| bp_q                            | 4.5 to 5.5 (own) | 5.01            | 5.05            | 4.94            | bandpass     |
| gain_model (V/V)                |                  | 104.31          | 103.12          | 102.48          | model        |
| gain_transistor (V/V)           |                  | 103.48          | 101.88          | 101.98          | model        |
| gain_error_pct (%)              | -2 to 2          | 0.81            | 1.22            | 0.49            | model        |
| gain_model (V/V)                | 90 to 110 (own)  | 104.31          | 103.12          | 102.48          | model_blocks |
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
wired to the wrong drive failed LVS, the output stage's transimpedance
resistors at half length took the model's gain to 51.3 to 52.2 V/V, and the
search's keep decision inverted failed 73 of the 75 logic cases.

Every row of the specification and every row of the project's own is met at
every corner. The offset stretch of 10 uV is met at every corner, the noise
stretch of 25 nV/rtHz at none, and the output ripple's aim of 0.05 % rms
(a stretch row) at none. The rows marked own are the project's, from the
design reviews. The datasheet (doc/datasheet.rst) gives the electrical
characteristics with the records outside CI, the curves, operation,
application information and layout, and doc/records.rst gives the records
themselves.

### Supply current by block

The table below gives each block's current from VDD at typical, from the
operating point of the `current` bench (bridge at zero, code 12, switches
held still as after calibration), run by `make current` on the design before
the output stage (commit 96e4716) and with it (commit 320e5cd); `signoff
run` does not run that bench, since no row reads it. The bias block's figure includes the
references that it sources into the other blocks' own diodes, the output
stage's 2 uA among them. The switching current of the drivers is not in an
operating point; it is the difference to the chain's transient mean
(idd_ua, 336.06 uA before and 353.67 uA with the output stage, CI runs of
section 3).

| Block         | Instance | before (uA) | with outbuf (uA) |
|---------------|----------|-------------|------------------|
| bias          | XBIAS    | 57.16       | 59.66            |
| gain_stage    | XGAIN    | 148.1       | 148.1            |
| bandpass      | XBP      | 118.1       | 118.1            |
| demod         | XDMI     | 5.88        | 5.86             |
| demod_q       | XDMQ     | 5.88        | 5.88             |
| outbuf        | XOUT     |             | 15.1             |
| comparator    | XCMP     | 0.001       | 0.001            |
| drivers       | XDRV     | 0.012       | 0.012            |
| chop_in       | XCHOP    | 0.000       | 0.000            |
| total         |          | 335.2       | 352.8            |

The typical total is held to 385 uA (the project's row supply_budget), so
that the high-impedance input still fits under the specification's 400 uA.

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
kept in doc/records.rst. Their decks and scripts are in records/, the decks
that CI runs in benches/, and the controller's SystemVerilog testbenches in
tb/.

| Target        | What it runs                                                        |
|---------------|---------------------------------------------------------------------|
| crossings     | short benches at three crossings, the chain at both f0 extremes     |
| qstep         | the quadrature reading after a code step from 8 to 4                |
| temperature   | calibration at one temperature, gain and offset 10 C away           |
| mismatch      | the offset bench on 20 fixed-seed samples at slow_cold              |
| path_gain     | the demod bench on 20 fixed-seed samples at slow_cold               |
| outbuf_cm     | the in-phase path's output common mode, five samples a corner       |
| overload      | the overload of the linearity bench after a whole calibration       |
| precal        | the offset at code 16 before calibration, five samples a corner     |
| records       | the model's records: code, frequency, temperature, noise, spikes    |
| plots         | the datasheet's curves (installs matplotlib in build/venv)          |
| layout-images | the PNGs of the drawn cells in doc/img                              |

## 5 Simulation cost

The CI run of section 3 took 12,803 CPU s (3.56 CPU hours) and 30.1 minutes
of wall time on eight cores for the whole of .ci/run. That is over the
budget of 3.5 CPU hours by about 200 s, and on a two-core machine it would
take about 107 minutes against CI's limit of 120. The datasheet, section 9,
gives the cost of every bench.

The output stage and the converter's sampler made every whole-circuit run
dearer. A 40 us probe of the amplifier at typical (CAL_EN low, outside CI)
took 22.3 CPU s before the output stage, 26.3 s with it and 1 pF a side, and
34.8 s with the converter sampling. The whole run of commit 28d0270, with
the converter on from DONE, took 15,227 CPU s, its chains 956 to 1,036 s
and its offset samples 515 to 665 s, against 507 to 515 s and 283 to 297 s
in the run of commit bd065ff (7,081 CPU s). Three attempts brought it down:

1. The converter's sampler lost its non-overlap generator and starts at
   DONE (commit 28d0270), which took the probe from 45.0 to 34.8 s.
2. The converter runs in bursts from 20 us before each reading (commit
   79eef64). A chain at typical took 870 s against 915 s without the
   bursts, both on a machine shared with other runs; an offset sample
   showed no saving.
3. Shorter read windows (two chop periods), the chain's 5 kHz sine started at
   its peak and fitted over half a period, and the model transient cut to
   184 us (commits 79eef64 and 320e5cd). The run of commit 79eef64 took
   11,585 CPU s, but read the calibrated gain before the last code change
   had settled (doc/failures.rst, section 8); reading it 35 us after DONE
   again added about 1,200 s.

The offset bench is now 61 % of the run: fifteen samples of 478 to 540 s,
each 344 us of whole-circuit transient, of which the calibration takes
164 us and the settling of the output filter after the step to zero
128 us. The savings left are in that bench.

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
- The output stage's corner is 20 kHz, not the 30 kHz of the plan, so that
  a converter clocked from CLK sees at most about 0.2 % p-p of ripple in its
  samples at any sampling phase. Its output settles more slowly (about
  11 us of decay), and the benches read later after each step.
- The output stage's common mode is held by its degenerated pair with a
  common-mode error amplifier ahead of the pair's reference gate, so the
  pair's current mismatch no longer reaches the output common mode.
- The linearity bench does not calibrate: it sets the code that the bank
  sweep finds nearest zero phase, with CAL_EN low, which is the code that
  the chain's calibration reaches (code_error_lsb 0 at every CI corner).
  Each of its levels is held 128 us, which makes it the dearest bench of
  the run; shorter levels read the staircase during the output filter's
  ringing (doc/failures.rst, section 9).
- The overload recovery misses 100 us at slow_cold and stands on the
  pending list with its figure. The output filter settles linearly from the
  clipped output, and at slow_cold its poles sit about 20 % lower than at
  typical. A third-order filter with a higher corner was tried on a branch
  of its own and is not in this design.
- The bottom plates of the bank's off capacitors float and drift back
  through the switches' junctions for hundreds of microseconds after reset,
  which moves the band-pass gain by about 0.1 % (doc/failures.rst,
  section 9). The benches read the gain 35 us after DONE, inside that drift.
- Halving the band-pass input transconductor raised the input noise by
  about 3 nV/rtHz at every corner, because the band-pass's own noise is
  now referred through half the transconductance.
- Two of the 20 samples of `make mismatch` did not converge at their
  operating point and gave no figures; the same deck converged when run
  again by hand (doc/records.rst, section 10).
- The converter's sampler in the benches has no non-overlap generator: its
  sampling and reset gates cross within one inverter delay. It runs in
  bursts, from 20 us before each reading to its end, because a 40 us
  probe of the amplifier ran about 30 % slower with it sampling than with
  1 pF (doc/failures.rst, section 8). The records of the held code,
  the quadrature step and the spikes keep the plain 1 pF load.
- The chain fits its 5 kHz gain over half a period, to hold the CPU time.
- CI took 3.56 CPU hours, over the budget of 3.5 (section 5).
- The output stage's own bench and loops ran at the crossings (doc/records.rst,
  section 9); the demod bench and the whole-circuit benches did not.
- The band-pass, demodulators, output stage, comparator, bias and drivers
  are not drawn.
- The chain's calibration curve, the offset, gain and common-mode spreads
  and the linearity curve of the datasheet come from the CI run of section
  3. The model's records and their curves (gain against frequency, code and
  temperature, noise, spike residual) were not made again on this design:
  a run of `make records` was stopped to leave the CI run its cores, so
  those curves still show the design of commit bd065ff.
