* chain.sp  whole amplifier: calibration, full scale and 5 kHz
.include ip/naichop.spice
.include benches/supply.inc
.include benches/controller.inc
.include benches/converter.inc

* bridge waveform
* -5 mV through calibration and its read window, +5 mV from 264 us, then
* 2.5 mV at 5 kHz from 364 us. The bridge is held opposite to the
* calibration voltage so that a select stuck on the bridge drives the search
* the wrong way.
VBPD BP  BPS pwl(0 -2.5m 264u -2.5m 264.1u 2.5m 364u 2.5m 364.1u 0)
VBPS BPS BCM sin(0 1.25m 5k 364.1u)
VBND BN  BNS pwl(0 2.5m 264u 2.5m 264.1u -2.5m 364u -2.5m 364.1u 0)
VBNS BNS BCM sin(0 -1.25m 5k 364.1u)

* controls
VCLK CLKSRC 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
VRST RST_N  0 pwl(0 0 2u 0 2.01u {vdd})
VEN  CAL_EN 0 {vdd}

* amplifier
* converter waits for calibration
* The sampler starts when DONE rises, as in a system that converts only a
* calibrated output.
RCEN DONE CONVEN 10

XDUT INP INN CALP CALN OUTP OUTN IBIAS PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD 0 naichop

.control
set num_threads=1
save time v(vdd) v(rst_n) v(outp) v(outn) v(sp) v(sn) v(sample) v(xdut.qp) v(xdut.qn) v(xdut.n1p) v(xdut.n1n) v(pq) v(dump) v(strobe) v(done) v(cal) v(t4) v(t3) v(t2) v(t1) v(t0) i(vdd)
tran 10n 594u 0 20n

* supply current, whole chop periods after calibration
meas tran idd_avg avg i(vdd) from=248u to=264u
let idd_ua = -idd_avg*1e6
echo "supply $&idd_ua"

* waveforms for the post script
linearize v(rst_n) v(outp) v(outn) v(sp) v(sn) v(sample) v(xdut.qp) v(xdut.qn) v(xdut.n1p) v(xdut.n1n) v(pq) v(dump) v(strobe) v(done) v(cal) v(t4) v(t3) v(t2) v(t1) v(t0)
set wr_singlescale
set wr_vecnames
wrdata chain_tran.dat v(rst_n) v(outp) v(outn) v(sp) v(sn) v(sample) v(xdut.qp) v(xdut.qn) v(xdut.n1p) v(xdut.n1n) v(pq) v(dump) v(strobe) v(done) v(cal) v(t4) v(t3) v(t2) v(t1) v(t0)
echo "transient done"

.endc
.end
