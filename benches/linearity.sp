* linearity.sp  bridge staircase and overload at a code set by bench sources
* ----------------------------------------------------------------------------
* The bench fills in the code bits in volts. The controller runs with CAL_EN
* low, so it makes the chop phases and keeps CAL low, and its code outputs
* are left open while bench sources drive T4..T0.
.include ip/naichop.spice
.include benches/supply.inc

* bridge waveform
* -7.5 mV from the start, then steps of +2.5 mV every 64 us from 92 us, so
* every level from -5 to +5 mV follows one equal step. Each level is read
* over the last two chop periods before the next step. There a 2.5 mV step
* has left up to 0.1 % of itself at slow_cold, but the same share at every
* level, so the end-point line takes it out; what differs between levels is
* the share left from the step before, under 0.002 % of the span.
* -20 mV from 412 us, held 96 us, then +5 mV again from 508 us.
* In a run at typical that saved the signal path, the output filter, the
* demodulator's output common mode and the nulling integrator were the
* last to reach their limits, 65 to 80 us after the overload began.
VBPD BP BCM pwl(0 -3.75m 92u -3.75m 92.1u -2.5m 156u -2.5m 156.1u -1.25m 220u -1.25m 220.1u 0
+               284u 0 284.1u 1.25m 348u 1.25m 348.1u 2.5m 412u 2.5m 412.1u -10m 508u -10m 508.1u 2.5m)
VBND BN BCM pwl(0 3.75m 92u 3.75m 92.1u 2.5m 156u 2.5m 156.1u 1.25m 220u 1.25m 220.1u 0
+               284u 0 284.1u -1.25m 348u -1.25m 348.1u -2.5m 412u -2.5m 412.1u 10m 508u 10m 508.1u -2.5m)

* controls
VCLK CLKSRC 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
VRST RST_N  0 pwl(0 0 2u 0 2.01u {vdd})
VEN  CAL_EN 0 0

* code from the bench
VT4 T4 0 @T4@
VT3 T3 0 @T3@
VT2 T2 0 @T2@
VT1 T1 0 @T1@
VT0 T0 0 @T0@

* clock driver and controller, code outputs open
XCKA CLKSRC CLKB VDD 0 drv_inv
XCKB CLKB   CLK  VDD 0 drv_inv
CWCK CLK 0 50f    $ estimate, clock route
AIN  [CLK RST_N CAL_EN CMP] [D_CLK D_RST D_EN D_CMP] ctl_in
AC   [D_CLK D_RST D_EN D_CMP] [D_PH D_PQ D_CAL D_T4 D_T3 D_T2 D_T1 D_T0 D_STB D_DUMP D_DONE] null ctl
AOUT [D_PH D_PQ D_CAL D_STB D_DUMP D_DONE] [PH PQ CAL STROBE DUMP DONE] ctl_out
.model ctl     d_cosim simulation="$ROOT/build/rtl/naichop_wrap.so"
.model ctl_in  adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
.model ctl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.3n t_fall=0.3n)

* converter's sampler on the outputs
* The converter runs in bursts from 20 us before each level's reading to its
* end, and from 20 us before the +5 mV reading to the end of the run. Its
* load moves the output by about 0.1 % of itself, which settles within
* 0.03 % of that in the lead and is common to every level.
.include benches/converter.inc
VCEN CONVEN 0 pwl(0 0 127.5u 0 127.51u {vdd} 156u {vdd} 156.01u 0 191.5u 0 191.51u {vdd} 220u {vdd} 220.01u 0
+                 255.5u 0 255.51u {vdd} 284u {vdd} 284.01u 0 319.5u 0 319.51u {vdd} 348u {vdd} 348.01u 0
+                 383.5u 0 383.51u {vdd})

XDUT INP INN CALP CALN OUTP OUTN IBIAS PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD 0 naichop

.control
set num_threads=1
save time v(bp) v(bn) v(sp) v(sn) v(sample) v(cal)
tran 10n 636u 0 20n
linearize v(bp) v(bn) v(sp) v(sn) v(sample) v(cal)
set wr_singlescale
set wr_vecnames
wrdata linearity.dat v(bp) v(bn) v(sp) v(sn) v(sample) v(cal)
echo "transient done"
.endc
.end
