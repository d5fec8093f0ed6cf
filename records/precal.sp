* precal.sp  input offset at code 16 with CAL_EN low, under mismatch
.include ip/naichop.spice
.include benches/supply.inc
.include benches/controller.inc
.include benches/converter.inc

* bridge waveform
* 0 for 100 us, then +5 mV for the gain at code 16
VBPD BP BCM pwl(0 0 100u 0 100.1u 2.5m)
VBND BN BCM pwl(0 0 100u 0 100.1u -2.5m)

* controls
VCLK CLKSRC 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
VRST RST_N  0 pwl(0 0 2u 0 2.01u {vdd})
VEN  CAL_EN 0 0

* converter runs from the start, since CAL_EN is low
VCEN CONVEN 0 {vdd}

XDUT INP INN CALP CALN OUTP OUTN IBIAS PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD 0 naichop

.control
set num_threads=1
save time v(outp) v(outn) v(sp) v(sn) v(sample) v(done) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 10n 200u 0 20n
linearize v(outp) v(outn) v(sp) v(sn) v(sample) v(done) v(t4) v(t3) v(t2) v(t1) v(t0)
set wr_singlescale
set wr_vecnames
wrdata precal.dat v(outp) v(outn) v(sp) v(sn) v(sample) v(done) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
