* offset.sp  input offset after calibration, under mismatch
.include ip/naichop.spice
.include benches/supply.inc
.include benches/controller.inc
.include benches/converter.inc

* bridge waveform
* +5 mV through calibration, so the output hardly moves when the input turns
* from the calibration voltage to the bridge at DONE, and the calibrated gain
* is read first. 0 from 208 us for the offset. The offset at code 16 is a
* record of its own (precal.sp).
VBPD BP BCM pwl(0 2.5m 208u 2.5m 208.1u 0)
VBND BN BCM pwl(0 -2.5m 208u -2.5m 208.1u 0)

* controls
VCLK CLKSRC 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
VRST RST_N  0 pwl(0 0 2u 0 2.01u {vdd})
VEN  CAL_EN 0 {vdd}

* converter bursts, from 20 us before each reading to its end
VCEN CONVEN 0 pwl(0 0 179.5u 0 179.51u {vdd} 208u {vdd} 208.01u 0 315.5u 0 315.51u {vdd})

* operating point
* In two slow_cold mismatch samples every operating-point method failed under
* ngspice's default iteration limits, and the transient could not step on
* from the pseudo-transient solution. The limits are raised for this deck.
.option itl1=500 itl2=500 itl4=100

XDUT INP INN CALP CALN OUTP OUTN IBIAS PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD 0 naichop

.control
set num_threads=1
save time v(outp) v(outn) v(sp) v(sn) v(sample) v(done) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 10n 344u 0 20n
linearize v(outp) v(outn) v(sp) v(sn) v(sample) v(done) v(t4) v(t3) v(t2) v(t1) v(t0)
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(outp) v(outn) v(sp) v(sn) v(sample) v(done) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
