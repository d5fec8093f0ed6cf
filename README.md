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
turns it into a low-impedance voltage through a third-order low-pass of
27 kHz, so the outputs drive a sampling converter without the chopping
ripple. Because the band-pass passes only
the fundamental of the modulated signal, the spikes of the input switches
leave a residual of (2τ/T)²·Vs instead of the wide-band (2τ/T)·Vs.

The band-pass centre moves with process, supply and temperature, so it is
tuned after every reset, and RST_N is pulsed again after the supply or the
temperature has moved (datasheet, section 6.3). The input is switched to a
5 mV calibration voltage, and a successive approximation sets a 5-bit
capacitor bank, eight chop periods a step. A quadrature demodulator integrates
its output current over the last two chop periods of each step, so the 500 kHz
ripple integrates to zero and no slow low-pass delays the reading, and a
StrongARM comparator reads the sign of the band-pass phase at 250 kHz at the
end of that window. A half-LSB unit that is off during the search makes the
result the code nearest zero phase.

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
 INP -+-[chop_in]--[gain_stage x10]--[bandpass Q5 T4..T0]--+-[demod I]--[outbuf 27 kHz]--> OUTP/OUTN
 INN -+     ^ PH, CAL                     node 1            +-[demod_q, integrate]--[comparator]--> CMP
            |                                                    ^ PQ, DUMP          ^ STROBE
 CLK, RST_N, CAL_EN --[naichop_ctrl]-- PH PQ CAL T4..T0 STROBE DUMP DONE --[drivers]
 IBIAS 10 uA --[bias]-- tail currents, VCM
```

## 3 Results

The circuits of this design were last changed in commit e690858. The
figures below come from the whole .ci/run that was made on a clean clone of
commit 1ae2e8b with an empty HOME ("CI"): both configurations ended SIGNOFF
PASS, with every row of the specification and every project row met and the
three planted faults caught. The same run on a clean clone of commit
bf17c97, whose circuits are the same, gave the same worst figure for every
row. "Record" names a make target of
naichop records, section 10. In every run the modulator and the gain stage
are simulated as extracted from their layout and every other block as a
schematic with junction areas and estimated wire loads; the whole-circuit
benches load OUTP and OUTN with a converter's input branch and read its
caps. Ranges are over five fixed-seed mismatch samples.

| Figure                          | Limit            | typical          | slow_cold        | fast_hot         | Run             |
|---------------------------------|------------------|------------------|------------------|------------------|-----------------|
| fullscale_error_pct (%)         | ≤ 10             | 3.27             | 1.97             | 2.30             | CI, chain       |
| gain_dc (V/V)                   | 90 to 110        | 103.27           | 101.97           | 102.29           | CI, chain       |
| gain_5k (V/V)                   | 90 to 110        | 101.04           | 99.55            | 100.31           | CI, chain       |
| ripple_pct (%)                  | ≤ 0.3 (own)      | 0.129            | 0.081            | 0.223            | CI, chain       |
| idd_ua (uA)                     | ≤ 400, typical   | 332.93           | 290.00           | 381.45           | CI, chain       |
| idd_ua, budget (uA)             | ≤ 385 (own)      | 332.93           |                  |                  | CI, chain       |
| cal_time_us (us)                | ≤ 200            | 162.5            | 162.5            | 162.5            | CI, chain       |
| code_error_lsb (LSB)            | -1 to 1          | 0                | 0                | 0                | CI, chain       |
| q_settle_lsb (LSB)              | ≤ 0.15 (own)     | 0.020            | 0.055            | 0.085            | CI, chain       |
| q_dump_lsb (LSB)                | ≤ 0.05 (own)     | 0.006            | 0.013            | 0.005            | CI, chain       |
| settle_us (us)                  | ≤ 20             | 4.79             | 1.13             | 3.64             | CI, startup     |
| vos_uv (uV)                     | -30 to 30        | -0.75 to 0.35    | -0.96 to 1.28    | -0.75 to 0.22    | CI, offset      |
| gain_cal (V/V)                  | 90 to 110 (own)  | 103.07 to 103.57 | 101.70 to 102.51 | 102.07 to 102.52 | CI, offset      |
| ocm_mv (mV)                     | ±20 (own)        | -0.76 to 3.96    | -2.15 to 2.59    | 0.42 to 5.37     | CI, offset      |
| inl_pct (%)                     | ≤ 0.1 (own)      | 0.0043           | 0.0075           | 0.0018           | CI, linearity   |
| recovery_us (us)                | ≤ 100 (own)      | 76               | 94               | 64               | CI, linearity   |
| vos_out_mv (mV)                 | ±0.5 (own)       | -0.141 to 0.201  | -0.184 to 0.305  | -0.142 to 0.191  | CI, demod       |
| outbuf_vos_mv (mV)              | ±0.3 (own)       | -0.026 to 0.026  | -0.023 to 0.016  | -0.034 to 0.036  | CI, demod       |
| gain_path, sigma/mean (%)       |                  | 0.163            | 0.155            | 0.188            | CI, demod       |
| gain_change_10meg_pct (%)       | ±0.5 (own)       | 0.000001         | 0.000009         | -0.000002        | CI, outbuf      |
| gain_change_sampler_pct (%)     | ±0.5 (own)       | 0.277            | 0.319            | 0.261            | CI, outbuf      |
| settle_error_pct (%)            | ≤ 0.05 (own)     | 0.0131           | 0.0165           | 0.0190           | CI, outbuf      |
| ripple_rms_pct (%)              | ≤ 0.3 (own)      | 0.043            | 0.025            | 0.080            | CI, outbuf      |
| pm_gain_dm_deg (deg)            | ≥ 50             | 60.0             | 56.4             | 64.0             | CI, loops       |
| pm_gain_cm_deg (deg)            | ≥ 50             | 60.3             | 62.1             | 59.3             | CI, loops       |
| pm_filter_deg (deg)             | ≥ 50             | 62.1             | 61.4             | 64.8             | CI, loops       |
| pm_outbuf_dm_deg (deg)          | ≥ 60 (own)       | 80.2             | 85.1             | 77.2             | CI, loops       |
| pm_outbuf_cm_deg (deg)          | ≥ 60 (own)       | 66.4             | 68.1             | 63.2             | CI, loops       |
| pm_outbuf_null_deg (deg)        | ≥ 60 (own)       | 85.5             | 84.9             | 86.2             | CI, loops       |
| pm_demod_cm_deg (deg)           | ≥ 60 (own)       | 101.1            | 102.3            | 100.6            | CI, loops       |
| t0_gain_dm                      | ≥ 14 (own)       | 19.2             | 23.6             | 15.5             | CI, loops       |
| bp_q                            | 4.5 to 5.5 (own) | 5.00             | 5.00             | 4.97             | CI, bandpass    |
| gain_error_pct (%)              | -2 to 2          | 0.18             | 0.12             | 0.09             | CI, model       |
| core_pm_dm, core_pm_cm (deg)    | ≥ 50             | 57.4, 64.5       | 53.7, 67.9       | 61.4, 62.4       | CI, core        |

The noise bench gave en_250k_nv of 34.40, 31.45 and 36.07 nV/rtHz against
40. The logic bench passed its 75 cases with no unknown output, and the flow
routed with no violation and setup and hold slacks of 20.02 and 0.669 ns
(slow) and 19.99 and 0.166 ns (fast). The linearity bench calibrated no
code; it set codes 12, 4 and 23, the codes that the chain's calibration
reached, and the overload put the sampled output at -1.58, -1.30 and
-1.64 V. The record of 20 mismatch samples at slow_cold is in
naichop records, section 10.

Every row of the specification and every project row was met in that run.
The pending list, which CI prints before its sign-off, holds one row: the
noise row at two crossings that CI does not run (section 6). The offset
stretch of 10 uV and the linearity aim of 0.05 % are met; the noise stretch
of 25 nV/rtHz and the output ripple's aim of 0.05 % rms (0.080 % at
fast_hot) are not. The rows marked own are the project's, from the design
reviews.

### Supply current by block

The table below gives each block's current from VDD at typical, from the
operating point of the `current` bench (bridge at zero, code 12, switches
held still as after calibration), run by `make current` before the output
stage (commit 96e4716), with it (commit 320e5cd) and on this design (a
`signoff sim` of the circuits of commit be64e51, whose biased devices the
output filter's change of commit e690858 left as they were); `signoff run`
does not run that bench, since no row reads it. The bias block's figure includes the
references that it sources into the other blocks' own diodes. The switching
current of the drivers is not in an operating point; it is the difference
to the chain's transient mean (idd_ua).

| Block         | Instance | before (uA) | with outbuf (uA) | this design (uA) |
|---------------|----------|-------------|------------------|------------------|
| bias          | XBIAS    | 57.16       | 59.66            | 59.66            |
| gain_stage    | XGAIN    | 148.1       | 148.1            | 148.1            |
| bandpass      | XBP      | 118.1       | 118.1            | 96.87            |
| demod         | XDMI     | 5.88        | 5.86             | 6.22             |
| demod_q       | XDMQ     | 5.88        | 5.88             | 6.19             |
| outbuf        | XOUT     |             | 15.1             | 15.17            |
| comparator    | XCMP     | 0.001       | 0.001            | 0.001            |
| drivers       | XDRV     | 0.012       | 0.012            | 0.012            |
| chop_in       | XCHOP    | 0.000       | 0.000            | 0.000            |
| total         |          | 335.2       | 352.8            | 332.2            |

The band-pass's input transconductor now runs at half its current, which
gives back 21 uA. The typical total is held to 385 uA (the project's row
supply_budget), so that the high-impedance input still fits under the
specification's 400 uA.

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
scripts and model are run by `make test`. The check that CI makes, the tests,
then the pending list (`make pending`, signoff/pending without its comments),
and then `signoff run` of signoff/naichop_core.toml and signoff/naichop.toml,
is run by `make ci`, and .ci/run installs what it needs first.

The records outside CI are made by the targets below, and their results are
kept in doc/records.rst. Their decks and scripts are in records/, the decks
that CI runs in benches/, and the controller's SystemVerilog testbenches in
tb/.

| Target        | What it runs                                                        |
|---------------|---------------------------------------------------------------------|
| crossings     | short benches at four crossings, the chain at both f0 extremes      |
| qstep         | the quadrature reading after a code step from 8 to 4                |
| temperature   | calibration at one temperature, gain and offset 10 C away           |
| mismatch      | the offset bench on 20 fixed-seed samples at slow_cold              |
| path_gain     | the demod bench on 20 fixed-seed samples at slow_cold               |
| outbuf_cm     | the in-phase path's output common mode, five samples a corner       |
| overload      | the overload of the linearity bench after a whole calibration       |
| output_filter | linear model of the output filter: poles, ripple, overload recovery |
| precal        | the offset at code 16 before calibration, five samples a corner     |
| records       | the model's records: code, frequency, temperature, noise, spikes    |
| plots         | the datasheet's curves (installs matplotlib in build/venv)          |
| layout-images | the PNGs of the drawn cells in doc/img                              |

## 5 Simulation cost

The CI run of section 3 took 17,164 CPU s (4.77 CPU hours: 17,084 s user and
80 s system, from `time` around .ci/run) and 52.1 minutes of wall time on
eight cores, against 12,803 CPU s and 30.1 minutes for the last complete run
before this design (commit 320e5cd). It is over the budget of 3.5 CPU hours
and over CI's aim of 30 minutes on eight cores, and a two-core machine would
need about 143 minutes. The later clean-clone run of commit bf17c97, on the
same circuits and on eight cores, took 46 minutes of wall time, from its start
to its log's last write; its CPU time was not counted, and the table below is
from the run of section 3. The wall time of the run of section 3 is longer
than a perfect share of eight cores (36 minutes) because the linearity bench's
three runs of 1,295 to 1,345 s started 26 minutes into the run (their folders'
first files) and ended it with three cores busy.

Read from the run folders of the run of section 3 (the span of each folder's
files, close to its CPU time with the machine full), the time went as below.

| Bench        | Share | Seconds | Each run                                  |
|--------------|-------|---------|-------------------------------------------|
| offset       | 46 %  | 7,700   | 497 to 554 s a sample, 15 samples         |
| linearity    | 23 %  | 3,950   | 1,295 to 1,345 s a corner                  |
| chain        | 13 %  | 2,134   | 692 to 743 s a corner                      |
| model        | 6 %   | 1,054   | 337 to 361 s a corner                      |
| demod        | 6 %   | 943     | 56 to 69 s a sample, 15 samples            |
| the rest     | 6 %   | 1,080   | outbuf, model_blocks, startup, noise, loops, flow and the short benches |

The linearity bench is this design's new cost. Its time goes on its first
level (152 us from the operating point), five levels of 128 us, a 100 us
overload and 160 us after the return. Two cheaper schedules were tried and
dropped (naichop design failures, section 9): 48 us levels with the settling taken
out by one step response read 0.231 % against 0.152 %, and 64 us levels
after an equal step read the levels in the middle of the output filter's
ringing. A longer simulator step saved 11 %. With the faster output filter
the recovery ends by 94 us, so the 160 us after the return could be cut;
that was not tried.

The output stage and the converter's sampler made every whole-circuit run
dearer. A 40 us probe of the amplifier at typical (CAL_EN low, outside CI)
took 22.3 CPU s before the output stage, 26.3 s with it and 1 pF a side, and
34.8 s with the converter sampling. Three attempts brought that down:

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
   had settled (naichop design failures, section 8); reading it 35 us after DONE
   again added about 1,200 s.

The offset bench is the largest share: fifteen samples, each 344 us of
whole-circuit transient, of which the calibration takes 164 us and the
settling of the output after the step to zero 128 us. The savings left are
there and in the linearity bench's tail.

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
  is compression at full scale (naichop design failures, section 7).
- Offsets printed before commit bd065ff, in earlier CI runs and in the
  mismatch record of naichop records, section 4, carry 0.4 to 0.5 uV of
  settling in the zero reading.
- The controller's fast timing uses the kit's fastest sky130_fd_sc_hd view,
  1.95 V, below the supply's 1.98 V. CAL_EN has no synchronizer and must be
  steady across the release of RST_N.
- The input noise meets the row of 40 nV/rtHz but not the stretch of 25 at
  any corner. No attempt at the stretch has been made.
- The output filter is of third order, a real pole at 149 kHz ahead of a
  pair at 30 kHz with Q 0.66 (-3 dB near 27 kHz at typical), not the 30 kHz
  Butterworth pair of the plan. The pair's low Q keeps its undershoot under
  0.1 %, so the output comes back from an overload within the recovery
  budget, and the third pole takes the 500 kHz ripple down 1.6 times
  further than the 20 kHz Butterworth pair that it replaced
  (`make output_filter`, linear model).
- The output stage's common mode is held by its degenerated pair with a
  common-mode error amplifier ahead of the pair's reference gate, so the
  pair's current mismatch no longer reaches the output common mode.
- The linearity bench does not calibrate: it sets the code that the bank
  sweep finds nearest zero phase, with CAL_EN low, which is the code that
  the chain's calibration reaches (code_error_lsb 0 at every CI corner).
  Each of its levels is held 128 us, which makes it the dearest bench of
  the run; shorter levels read the staircase during the output filter's
  ringing (naichop design failures, section 9).
- After an overload the sampled output dips about 0.3 % below the +5 mV
  reading 60 to 75 us after the bridge returns at typical and slow_cold
  (datasheet, Figure 10), which the linear model of the filter does not
  show, after the output stage's nulling integrator comes back from about
  25 mV of trim that it reaches while the output is clipped
  (naichop design failures, section 9). That dip sets the recovery time (94 us at
  slow_cold against 100); no attempt to hold the integrator during an
  overload has been made.
- The bottom plates of the bank's off capacitors float and drift back
  through the switches' junctions for hundreds of microseconds after reset,
  which moves the band-pass gain by about 0.1 % (naichop design failures,
  section 9). The benches read the gain 35 us after DONE, inside that drift.
- Halving the band-pass input transconductor raised the input noise by
  about 3 nV/rtHz at every corner, because the band-pass's own noise is
  now referred through half the transconductance. With fast transistors
  at 85 C and res and cap high the noise bench reads 41.19 nV/rtHz at
  1.98 V and 40.73 at 1.62 V against the row of 40, a miss listed in
  signoff/pending (`make crossings`; naichop records, section 1). Four
  changes of the band-pass were tried and left out (naichop design
  failures, section 2): the one that met the row took the gain at the
  lowest centre frequency below 90 V/V.
- Before the offset deck raised ngspice's iteration limits, two of the 20
  samples of `make mismatch` and one of a CI run did not converge at their
  operating point; the same deck converged when run again by hand. With
  the raised limits every sample of the last CI run and of `make mismatch`
  ran to its end. The cause is not known (naichop design failures, section 9).
- The converter's sampler in the benches has no non-overlap generator: its
  sampling and reset gates cross within one inverter delay. It runs in
  bursts, from 20 us before each reading to its end, because a 40 us
  probe of the amplifier ran about 30 % slower with it sampling than with
  1 pF (naichop design failures, section 8). The records of the held code,
  the quadrature step and the spikes keep the plain 1 pF load.
- The chain fits its 5 kHz gain over half a period, to hold the CPU time.
- CI took 4.77 CPU hours, over the budget of 3.5, and 52 minutes on eight
  cores, over the aim of 30 (section 5); the run of bf17c97 took 46 minutes,
  and its CPU time was not counted.
- The output stage's own bench and loops ran at the crossings (naichop records,
  section 9) with its former 20 kHz filter; the demod bench and the
  whole-circuit benches did not, and none of them was repeated there with
  the third-order filter.
- The band-pass, demodulators, output stage, comparator, bias and drivers
  are not drawn.
