whole amplifier through calibration, then the linearity bench's overload
* ----------------------------------------------------------------------------
* overload.sp  overload recovery after calibration, controller in the loop
* ----------------------------------------------------------------------------
* +5 mV through calibration, as in the offset bench, so the output hardly
* moves at DONE. Then -20 mV for 100 us and +5 mV again from 444 us, the
* overload of the linearity bench. The settled +5 mV reading ends at 344 us,
* 180 us after DONE, because 120 us after DONE the output still sat 0.6 mV
* below its final value and rose with about 30 us.
.include ip/naichop.spice
.include benches/supply.inc
.include benches/controller.inc
.include benches/converter.inc

VBPD BP BCM pwl(0 2.5m 344u 2.5m 344.1u -10m 444u -10m 444.1u 2.5m)
VBND BN BCM pwl(0 -2.5m 344u -2.5m 344.1u 10m 444u 10m 444.1u -2.5m)

* controls
VCLK CLKSRC 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
VRST RST_N  0 pwl(0 0 2u 0 2.01u {vdd})
VEN  CAL_EN 0 {vdd}

* converter from DONE to the end
VCEN CONVEN 0 pwl(0 0 167.5u 0 167.51u {vdd})

XDUT INP INN CALP CALN OUTP OUTN IBIAS PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD 0 naichop

.control
set num_threads=1
save time v(bp) v(bn) v(sp) v(sn) v(sample) v(done) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 10n 604u 0 20n
linearize v(bp) v(bn) v(sp) v(sn) v(sample) v(done) v(t4) v(t3) v(t2) v(t1) v(t0)
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(bp) v(bn) v(sp) v(sn) v(sample) v(done) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
