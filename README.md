<!-- ------------------------------------------------------------------------
     README.md  naichop chopper amplifier datasheet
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
testbenches through d_cosim with Verilator.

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
run` that .ci/run made on a clean clone of commit ab8a7bd (2026-12-25), on
the schematic with junction areas and estimated wire loads; none comes from
an extracted layout or from the model. Single-bench `signoff sim` runs of the
same circuits printed the same values. Each row gives the bench that made the
figure. Rows of the offset and demod benches list the smallest and largest
of five fixed-seed mismatch samples.

| Figure                          | Limit          | typical        | slow_cold      | fast_hot       | Bench   |
|---------------------------------|----------------|----------------|----------------|----------------|---------|
| fullscale_error_pct (%)         | ≤ 10           | 1.03           | 4.34           | 0.60           | chain   |
| gain_dc (V/V)                   | 90 to 110      | 100.81         | 96.00          | 99.50          | chain   |
| gain_5k (V/V)                   | 90 to 110      | 98.56          | **89.66**      | 97.34          | chain   |
| idd_ua (uA)                     | ≤ 400, typical | 335.98         | 284.77         | 394.54         | chain   |
| cal_time_us (us)                | ≤ 200          | 162.5          | 162.5          | 162.5          | chain   |
| cal_code, ac_code               |                | 12, 12         | 3, 4           | 23, 23         | chain   |
| code_error_lsb (LSB)            | -1 to 1        | 0              | -1             | 0              | chain   |
| q_ripple_lsb (LSB)              |                | 0.160          | 0.181          | 0.233          | chain   |
| bp_q                            |                | 5.03           | 5.07           | 4.95           | chain   |
| vos_uv (uV)                     | -30 to 30      | -1.18 to 1.57  | -0.54 to 1.86  | -1.99 to 1.76  | offset  |
| vos_precal_uv (uV)              |                | -0.88 to 4.42  | -18.85 to 10.48 | -5.84 to 4.47  | offset  |
| gain_precal (V/V)               |                | 48.5 to 52.7   | 6.59 to 7.82   | 34.5 to 35.6   | offset  |
| gain_cal (V/V)                  |                | 97.4 to 101.2  | 93.3 to 100.2  | 94.1 to 99.5   | offset  |
| cal_code                        |                | 12             | 3 to 4         | 22 to 23       | offset  |
| vos_out_mv (mV)                 | ±0.5 (own row) | -0.039 to 0.145 | -0.035 to 0.100 | -0.050 to 0.204 | demod   |
| en_250k_nv (nV/rtHz)            | ≤ 40           | 31.30          | 28.55          | 32.87          | noise   |
| pm_gain_dm_deg (deg)            | ≥ 50           | 67.0           | 64.9           | 69.6           | loops   |
| pm_gain_cm_deg (deg)            | ≥ 50           | 62.0           | 63.7           | 61.1           | loops   |
| pm_filter_deg (deg)             | ≥ 50           | 52.3           | 58.1           | 62.2           | loops   |
| t0_gain_dm                      | ≥ 14 (own row) | 19.2           | 23.6           | 15.5           | loops   |
| settle_us (us)                  | ≤ 20           | 1.12           | 2.22           | 1.07           | startup |
| ron_n_ohm (ohm)                 | ≤ 200 (own row)| 38.2           | 157.9          | 25.9           | chop_in |

The gain at 5 kHz misses 90 V/V at slow_cold. Calibration stopped at code 3
where code 4 lies nearest zero phase, and the 5 kHz droop of the band-pass
sidebands and the output low-pass takes the rest. The row stays on the
pending list until the corners are closed. The stretch rows of 10 uV offset
and 25 nV/rtHz noise are printed by the same runs. The offset stretch is met
at every corner, and the noise stretch at none. The demodulator row is the
project's own: the demodulator alone, with no input, under mismatch. The
rows on t0_gain_dm and ron_n_ohm are the project's own too, from the design
review.

## 4 Use

The project needs ngspice 45 with d_cosim, Verilator, Magic, netgen,
KLayout, Python 3 with numpy and pytest, and `signoff`, the sign-off command
of this workplace. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the pending list
(signoff/pending).

The drawn cells are built from their Magic scripts, extracted, and their
parallel fingers merged for simulation by:

```
make layout
```

One bench at one corner is run by `make BENCH CORNER=slow_cold`, for example
`make offset CORNER=fast_hot`, and the extracted gain stage's loops by
`make core_loops`. The tests of the project's measurement scripts are run by
`make test`. The check that CI makes, the tests and then `signoff run` of
signoff/naichop_core.toml and signoff/naichop.toml, is run by `make ci`, and
.ci/run installs what it needs first.

The records outside CI are made by the targets below, and their results are
kept in doc/records.rst.

| Target        | What it runs                                                        |
|---------------|---------------------------------------------------------------------|
| crossings     | short benches at three crossings, the chain at both f0 extremes     |
| temperature   | calibration at one temperature, gain and offset 10 C away           |
| mismatch      | the offset bench on 20 fixed-seed samples at slow_cold              |
| layout-images | the PNGs of the drawn cells in doc/img                              |

## 5 Pins

The analog top level `naichop` (ip/naichop.spice) has the pins below. The
controller `naichop_ctrl` (rtl/naichop_ctrl.sv) takes CLK, RST_N, CAL_EN and
CMP and drives PH, PQ, CAL, T4..T0, STROBE, DUMP and DONE.

| Pin          | Direction | Description                                                     |
|--------------|-----------|-----------------------------------------------------------------|
| VDD, VSS     | supply    | 1.62 V to 1.98 V, -40 C to 85 C                                 |
| INP, INN     | input     | bridge, common mode VDD/2, ±5 mV full scale                     |
| CALP, CALN   | input     | 5 mV calibration voltage at VDD/2                               |
| IBIAS        | input     | 10 uA sunk by the IP                                            |
| OUTP, OUTN   | output    | in-phase output, common mode VDD/2, 100 V/V, 1 pF load each     |
| PH, PQ       | input     | 250 kHz chop phases, in phase and 90 degrees late               |
| CAL          | input     | high: input on CALP/CALN, half-LSB units off                    |
| T4..T0       | input     | bank code                                                       |
| STROBE       | input     | comparator strobe                                               |
| DUMP         | input     | high: quadrature integrator held at zero                        |
| CMP          | output    | high when the band-pass centre lies above 250 kHz               |

The controller's own pins are listed below.

| Pin          | Direction | Description                                                     |
|--------------|-----------|-----------------------------------------------------------------|
| CLK          | input     | 1 MHz, rail to rail                                             |
| RST_N        | input     | asynchronous reset, low active; calibration starts at release   |
| CAL_EN       | input     | high: calibrate after reset; low: keep code 16                  |
| DONE         | output    | high once calibration has finished                              |

## 6 Operation

While RST_N is low the code is 16, CAL and DONE are low and DUMP is high.
After release with CAL_EN high, CAL rises and each bit from T4 down to T0 is
tried for eight chop periods (32 us). DUMP falls on the falling CLK edge
eight clocks before the strobe and rises one clock after it, so the
quadrature current is integrated over exactly two chop periods. STROBE rises
on the falling CLK edge 135 degrees after the last rising PH edge of the
step, at the end of that window, and the bit is kept when CMP is high. After
the fifth decision (160 us) CAL falls, the half-LSB units turn on, DONE rises
and DUMP stays high.

The tuning holds for the temperature at which it was made. RST_N must be
pulsed again after a temperature change of 16 C or more. This rule comes from
`make temperature` (doc/records.rst, section 3): the band-pass phase moves by
0.22 to 0.45 degrees per kelvin, and from the worst calibration seen there (a
search that ended one LSB from the code nearest zero phase at -30 C on ss)
16.5 K takes the 5 kHz gain to 90 V/V. Every case of that run, calibrated at
one temperature and measured 10 C away, met 90 to 110 V/V.

## 7 Simulation cost

Each bench runs one ngspice thread. The time of each run below was read from
its run folder (from the command file to the closed log) in the whole
`signoff run` that .ci/run made on a clean clone on eight cores, so it is the
wall time of one thread with the machine full, close to its CPU time. Mismatch
benches give the range over their five samples.

| Bench   | Simulated | typical      | slow_cold    | fast_hot     |
|---------|-----------|--------------|--------------|--------------|
| chain   | 530 us    | 727 s        | 722 s        | 778 s        |
| offset  | 440 us    | 437 to 461 s | 459 to 483 s | 449 to 497 s |
| demod   | 140 us    | 13 to 19 s   | 16 to 21 s   | 18 to 21 s   |
| noise   | .noise    | 21 s         | 28 s         | 24 s         |
| startup | 40 us     | 32 s         | 24 s         | 25 s         |
| loops   | .ac       | 3 s          | 4 s          | 3 s          |
| chop_in | .op       | under 1 s    | under 1 s    | under 1 s    |

The typical chain alone cost 712.6 CPU s, 1.34 CPU s per simulated
microsecond, measured by `/usr/bin/time` around `signoff sim` of that bench.
The runs above add up to about 2.7 CPU hours, and the spec check of that
`signoff run` took 1398 s of wall time.

## 8 Layout

The input modulator and the gain stage are drawn by one Magic Tcl script
each (layout/chop_in.tcl, layout/gain_stage.tcl), which place the kit's
generated devices and wire them by hand. The table below gives their size
and the checks that signoff/naichop_core.toml makes of them.

| Cell       | Size (um)     | Area (um2) | Wiring (fF) | Matching                                                     |
|------------|---------------|------------|-------------|--------------------------------------------------------------|
| chop_in    | 116.0 x 27.3  | 3167       | 519.5       | one gate cell placed eight times, OUTN half mirrors OUTP     |
| gain_stage | 93.6 x 167.2  | 15639      | 921.8       | input pair ABBA with end dummies, R1/R2 interleaved, rings   |

Both are clean in KLayout's and Magic's DRC and match their schematics in
netgen. The benches simulate Magic's extraction with the parallel fingers of
each transistor merged (layout/merge_fingers.py), which signoff checks as the
project's own extraction. The gain stage's loops on Magic's own extraction are
held by the core rows (core_pm_dm, core_pm_cm).

![chop_in](doc/img/chop_in.png)

![gain_stage](doc/img/gain_stage.png)

## 9 Deviations and open items

The design departs from its plan in the points below.

- The band-pass does not use its VCM pin. Both of its common modes follow a
  reference of 0.57 VDD made in the block, which gives the transconductor
  pairs room at slow_cold.
- The band-pass damping is a resistor across node 1 instead of a damping
  transconductor.
- The band-pass transconductors reach Gm·R of 0.74 to 0.79 (the share of
  their input across the degeneration) in the band-pass bench at the CI
  corners and crossings, short of the 0.91 that the planned gm·R of 10 would
  give. Each resistor was sized to the simulated transconductance instead.
- The quadrature demodulator integrates and dumps (DUMP, a controller
  output that the plan did not have) instead of filtering with an RC
  low-pass. Its load resistors are four times those of the in-phase one.
- The input noise meets the row of 40 nV/rtHz but not the stretch of 25 at
  any corner. No attempt at the stretch has been made yet.
- The whole of CI needs more than the 3.5 CPU hours of its budget
  (section 7). The whole-circuit benches cost more per simulated
  microsecond than before the cells were drawn and the quadrature path was
  changed, and the share of each cause is not measured apart.

The Python model, the logic bench and reset test, the flow of the controller,
the planted model and logic faults and the full datasheet are not built yet.
They stand on the pending list with every row that fails.
