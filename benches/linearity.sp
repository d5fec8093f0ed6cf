* linearity.sp  bridge staircase and overload at a code set by bench sources
* ----------------------------------------------------------------------------
* The bench fills in the code bits in volts. The controller runs with CAL_EN
* low, so it makes the chop phases and keeps CAL low, and its code outputs
* are left open while bench sources drive T4..T0.
.include ip/naichop.spice
.include benches/supply.inc

* bridge waveform
* -5 mV from the start, then steps of +2.5 mV every 128 us from 152 us. Each
* level is read over the last two chop periods before the next step, where
* a 2.5 mV step has settled to within 10 uV at typical and 14 uV at
* slow_cold, and the settling that is left is common to the levels after the
* first. The +5 mV reading is also the settled reference of the recovery.
* -20 mV from 664 us, then +5 mV again from 764 us.
* The overload is held 100 us: in a run at typical that saved the signal
* path, the output filter, the demodulator's output common mode and the
* nulling integrator were the last to reach their limits, 65 to 80 us
* after the step.
VBPD BP BCM pwl(0 -2.5m 152u -2.5m 152.1u -1.25m 280u -1.25m 280.1u 0 408u 0 408.1u 1.25m
+               536u 1.25m 536.1u 2.5m 664u 2.5m 664.1u -10m 764u -10m 764.1u 2.5m)
VBND BN BCM pwl(0 2.5m 152u 2.5m 152.1u 1.25m 280u 1.25m 280.1u 0 408u 0 408.1u -1.25m
+               536u -1.25m 536.1u -2.5m 664u -2.5m 664.1u 10m 764u 10m 764.1u -2.5m)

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
VCEN CONVEN 0 pwl(0 0 123.5u 0 123.51u {vdd} 152u {vdd} 152.01u 0 251.5u 0 251.51u {vdd} 280u {vdd} 280.01u 0
+                 379.5u 0 379.51u {vdd} 408u {vdd} 408.01u 0 507.5u 0 507.51u {vdd} 536u {vdd} 536.01u 0
+                 635.5u 0 635.51u {vdd})

XDUT INP INN CALP CALN OUTP OUTN IBIAS PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD 0 naichop

.control
set num_threads=1
save time v(bp) v(bn) v(sp) v(sn) v(sample) v(cal)
tran 10n 924u 0 20n
linearize v(bp) v(bn) v(sp) v(sn) v(sample) v(cal)
set wr_singlescale
set wr_vecnames
wrdata linearity.dat v(bp) v(bn) v(sp) v(sn) v(sample) v(cal)
echo "transient done"
.endc
.end
