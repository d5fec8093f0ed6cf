* chain.sp  whole amplifier: calibration, full scale and 5 kHz
.include ip/naichop.spice
.include benches/supply.inc
.include benches/controller.inc
.include benches/converter.inc

* bridge waveform
* -5 mV through calibration and its read window, +5 mV from 256 us, then
* 2.5 mV at 5 kHz around 2.5 mV from 348 us. The bridge is held opposite to
* the calibration voltage so that a select stuck on the bridge drives the
* search the wrong way. The sine starts at its peak, so the bridge moves on
* from +5 mV without a step that the output filter would ring out over the
* 5 kHz fit. Before its start the sine source holds its peak, 1.25 mV a
* side, which the steps below allow for.
VBPD BP  BPS pwl(0 -3.75m 256u -3.75m 256.1u 1.25m)
VBPS BPS BCM sin(0 1.25m 5k 348u 0 90)
VBND BN  BNS pwl(0 3.75m 256u 3.75m 256.1u -1.25m)
VBNS BNS BCM sin(0 -1.25m 5k 348u 0 90)

* controls
VCLK CLKSRC 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
VRST RST_N  0 pwl(0 0 2u 0 2.01u {vdd})
VEN  CAL_EN 0 {vdd}

* amplifier
* converter bursts
* The converter runs from 20 us before each reading to its end, which keeps
* its kicks out of the rest of the run, where they would only cost time.
* Its load shifts the output by about 0.1 %, which settles within 0.03 % of
* itself in that lead.
VCEN CONVEN 0 pwl(0 0 227.5u 0 227.51u {vdd} 256u {vdd} 256.01u 0 319.5u 0 319.51u {vdd})

XDUT INP INN CALP CALN OUTP OUTN IBIAS PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD 0 naichop

.control
set num_threads=1
save time v(vdd) v(rst_n) v(outp) v(outn) v(sp) v(sn) v(sample) v(xdut.qp) v(xdut.qn) v(xdut.n1p) v(xdut.n1n) v(pq) v(dump) v(strobe) v(done) v(cal) v(t4) v(t3) v(t2) v(t1) v(t0) i(vdd)
tran 10n 458.5u 0 20n

* supply current, whole chop periods after calibration
meas tran idd_avg avg i(vdd) from=247.5u to=255.5u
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
