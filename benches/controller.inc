* ----------------------------------------------------------------------------
* controller.inc  clock driver and the controller through d_cosim
* ----------------------------------------------------------------------------
* Expects the nodes CLKSRC, RST_N, CAL_EN and CMP; gives PH, PQ, CAL, T4..T0,
* STROBE, DUMP and DONE at rail levels.

* clock driver
* The 2 ns source edges pass two real inverters, so the logic sees a driven
* clock with the edges of a pad buffer.
XCKA CLKSRC CLKB VDD 0 drv_inv
XCKB CLKB   CLK  VDD 0 drv_inv
CWCK CLK 0 50f    $ estimate, clock route

* logic inputs and outputs
AIN  [CLK RST_N CAL_EN CMP] [D_CLK D_RST D_EN D_CMP] ctl_in
AC   [D_CLK D_RST D_EN D_CMP] [D_PH D_PQ D_CAL D_T4 D_T3 D_T2 D_T1 D_T0 D_STB D_DUMP D_DONE] null ctl
AOUT [D_PH D_PQ D_CAL D_T4 D_T3 D_T2 D_T1 D_T0 D_STB D_DUMP D_DONE] [PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP DONE] ctl_out

.model ctl     d_cosim simulation="$ROOT/build/rtl/naichop_wrap.so"
.model ctl_in  adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
.model ctl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.3n t_fall=0.3n)
