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
run` that .ci/run made on a clean clone of commit 6d78384 (2026-12-25). In
that run the modulator and the gain stage are simulated as extracted from
their layout (Magic's extraction with parallel fingers merged) and every
other block as a schematic with junction areas and estimated wire loads;
chop_in_ron is the modulator alone, extracted. No figure comes from the
model. Each row gives the bench that made the figure. Rows of the offset and
demod benches list the smallest and largest of five fixed-seed mismatch
samples.

| Figure                          | Limit          | typical        | slow_cold      | fast_hot       | Bench    |
|---------------------------------|----------------|----------------|----------------|----------------|----------|
| fullscale_error_pct (%)         | ≤ 10           | 3.25           | 1.65           | 1.81           | chain    |
| gain_dc (V/V)                   | 90 to 110      | 103.03         | 101.24         | 101.70         | chain    |
| gain_5k (V/V)                   | 90 to 110      | 100.79         | 99.23          | 99.53          | chain    |
| idd_ua (uA)                     | ≤ 400, typical | 336.06         |                |                | chain    |
| cal_time_us (us)                | ≤ 200          | 162.5          | 162.5          | 162.5          | chain    |
| cal_code, ac_code               |                | 12, 12         | 4, 4           | 23, 23         | chain    |
| code_error_lsb (LSB)            | -1 to 1        | 0              | 0              | 0              | chain    |
| q_settle_lsb (LSB)              | ≤ 0.15 (own)   | 0.032          | 0.029          | 0.087          | chain    |
| q_dump_lsb (LSB)                | ≤ 0.05 (own)   | 0.006          | 0.012          | 0.005          | chain    |
| bp_q                            |                | 5.03           | 5.07           | 4.95           | chain    |
| vos_uv (uV)                     | -30 to 30      | -1.28 to 1.71  | -0.30 to 3.02  | -2.17 to 1.72  | offset   |
| vos_precal_uv (uV)              |                | -1.10 to 4.74  | -23.12 to 13.57 | -6.39 to 4.57 | offset   |
| gain_precal (V/V)               |                | 48.7 to 55.8   | 6.60 to 7.75   | 36.1 to 37.8   | offset   |
| gain_cal (V/V)                  |                | 100.9 to 109.0 | 98.9 to 109.6  | 100.6 to 105.8 | offset   |
| cal_code                        |                | 11 to 12       | 3 to 4         | 22 to 23       | offset   |
| vos_out_mv (mV)                 | ±0.5 (own)     | -0.133 to 0.090 | -0.128 to 0.085 | -0.172 to 0.117 | demod |
| en_250k_nv (nV/rtHz)            | ≤ 40           | 31.19          | 28.45          | 32.76          | noise    |
| pm_gain_dm_deg (deg)            | ≥ 50           | 60.1           | 56.5           | 64.0           | loops    |
| pm_gain_cm_deg (deg)            | ≥ 50           | 60.4           | 62.3           | 59.4           | loops    |
| pm_filter_deg (deg)             | ≥ 50           | 52.3           | 58.1           | 62.2           | loops    |
| pm_demod_q_cm_deg (deg)         | (in pm_filter) | 87.0           | 87.1           | 86.6           | loops    |
| t0_gain_dm                      | ≥ 14 (own)     | 19.2           | 23.6           | 15.5           | loops    |
| settle_us (us)                  | ≤ 20           | 1.12           | 2.22           | 1.07           | startup  |
| ron_n_ohm (ohm)                 | ≤ 200 (own)    | 38.2           | 157.9          | 25.9           | chop_in  |
| bp_q                            | 4.5 to 5.5 (own) | 5.01         | 5.05           | 4.94           | bandpass |
| f0 at codes 0, 16, 31 (kHz)     |                | 354, 228, 170  | 285, 183, 137  | 451, 290, 217  | bandpass |
| Gm·R of gm_in, gm_12, gm_21     |                | 0.75, 0.78, 0.77 | 0.76, 0.77, 0.76 | 0.77, 0.78, 0.78 | bandpass |

The same run of signoff/naichop_core.toml judged the drawn cells alone on
Magic's own extraction: zero DRC errors in both decks, both cells matched in
LVS, and the gain stage's loops with its source, feedback network and
band-pass load gave pm_dm_deg 53.8 to 61.5 and pm_cm_deg 62.5 to 68.1 over the
three corners (at least 50, the core rows). Both planted faults were caught:
the band-pass damping resistors at half length took bandpass_q out of its
range, and a modulator gate wired to the wrong drive failed LVS.

Every row of the specification that has a bench is met at every corner. The
offset stretch of 10 uV is met at every corner and the noise stretch of
25 nV/rtHz at none. The rows marked own are the project's, from the design
review. Records too long for CI (the crossings, the f0 extremes, the
temperature run and 20 mismatch samples) are in doc/records.rst.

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
| qstep         | the quadrature reading after a code step from 8 to 4                |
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
`signoff run` of section 3, on eight cores, so it is the wall time of one
thread with the machine full, close to its CPU time. Mismatch benches give
the range over their five samples.

| Bench    | Simulated | typical      | slow_cold    | fast_hot     |
|----------|-----------|--------------|--------------|--------------|
| chain    | 530 us    | 1450 s       | 1358 s       | 1488 s       |
| offset   | 440 us    | 654 to 733 s | 680 to 772 s | 549 to 615 s |
| demod    | 140 us    | 15 to 19 s   | 15 to 23 s   | 14 to 24 s   |
| noise    | .noise    | 31 s         | 44 s         | 33 s         |
| startup  | 40 us     | 46 s         | 41 s         | 47 s         |
| loops    | .ac       | 17 s         | 11 s         | 13 s         |
| bandpass | .ac       | 2 s          | 2 s          | 2 s          |
| chop_in  | .op       | under 1 s    | under 1 s    | under 1 s    |

The runs add up to 14,951 s, and /usr/bin/time around the whole of .ci/run
gave 14,971 CPU s (4.16 CPU hours) and 2087 s of wall time, 2038 s of it in
the spec check. That is over the 3.5 CPU hours that CI may take on a
two-core machine, which would need about 125 minutes against CI's 120, and
the model bench and its fault are estimated to add about 1,500 CPU s more.
The offset bench is the largest share (10,113 s over its 15 samples), and its
code-16 tail (124 of 440 us) is the first saving on hand; it has not been
taken, because that tail prints the offsets before calibration. The typical
chain costs 2.7 CPU s per simulated microsecond against 1.34 on the schematic
before the cells were drawn. A standalone typical chain with Magic's
extraction unmerged took 37 minutes and with the fingers merged 1333 s.
The core configuration (DRC, LVS, extraction, core_loops at three corners
and its fault) took about 30 s. A second .ci/run on a clean clone of commit
95b4366, which changes only documents and the record targets, printed the
same figures and took 15,898 CPU s and 2242 s of wall time.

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
