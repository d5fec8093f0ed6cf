* model_transient.sp  whole amplifier at a code set by bench sources
* ----------------------------------------------------------------------------
* The model bench fills in the code bits in volts. The controller runs with
* CAL_EN low, so it makes the chop phases and keeps CAL low, and its code
* outputs are left open while bench sources drive T4..T0.
* ----------------------------------------------------------------------------
.include ip/naichop.spice
.include benches/supply.inc

* bridge, -5 mV to 92 us, then +5 mV
VBPD BP BCM pwl(0 -2.5m 92u -2.5m 92.1u 2.5m)
VBND BN BCM pwl(0 2.5m 92u 2.5m 92.1u -2.5m)

* controls
VCLK CLKSRC 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
VRST RST_N  0 pwl(0 0 2u 0 2.01u {vdd})
VEN  CAL_EN 0 0

* code from the bench
* T4..T0 drive only the gates of the drivers' input inverters, as the
* controller's outputs do, so plain level sources serve.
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
.include benches/converter.inc

* converter bursts, from 20 us before each reading to its end
VCEN CONVEN 0 pwl(0 0 63.5u 0 63.51u {vdd} 92u {vdd} 92.01u 0 155.5u 0 155.51u {vdd})

XDUT INP INN CALP CALN OUTP OUTN IBIAS PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD 0 naichop

.control
set num_threads=1
save time v(outp) v(outn) v(sp) v(sn) v(sample) v(cal)
tran 10n 184u 0 20n
linearize v(outp) v(outn) v(sp) v(sn) v(sample) v(cal)
set wr_singlescale
set wr_vecnames
wrdata transient.dat v(outp) v(outn) v(sp) v(sn) v(sample) v(cal)
echo "transient done"
.endc
.end
