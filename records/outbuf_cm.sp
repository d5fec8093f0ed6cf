* outbuf_cm.sp  output common mode of the in-phase path at full scale

* The in-phase path (its own bias block, demodulator and output stage) drives
* the converter's sampler from a node-1 source at full scale, as copy C of the
* outbuf bench. This is a block bench: the band-pass is a bench source.
.include benches/converter.inc

* supplies
VDD  VDD  0 {vdd}
VAUX VAUX 0 {vdd}

* clock and chop phase
VCLK CLKSRC 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
XCKA CLKSRC CLKB VDD 0 drv_inv
XCKB CLKB   CLK  VDD 0 drv_inv
CWCK CLK 0 50f    $ estimate, clock route
VPH  PH 0 pulse(0 {vdd} 0.5u 2n 2n 1.998u 4u)
XDRV PH 0 0 0 0 0 0 0 0 0
+    SBD SBDB SBX SBXB SCD SCDB SCX SCXB PHD PHDB PQD PQDB HALF BT4 BT3 BT2 BT1 BT0 STB DMP VDD 0 drivers
VCEN CONVEN 0 {vdd}

* node 1, full scale in phase with PH
EN1  N1C 0 VDD 0 0.57
VS1P N1P N1C sin(0 0.1 250k 0.5u)
VS1N N1C N1N sin(0 0.1 250k 0.5u)

* in-phase path
IREF VAUX IBIAS 10u
XBIAS IBIAS VCM IB1 IB2 IB3 IB4 IB5 VDD 0 bias_full
XDM  N1P N1N DIP DIN DIP DIN PHD PHDB VCM IB3 DCI DCI VDD 0 demod
XOUT DIP DIN OUTP OUTN OUTP OUTN PHD PHDB VCM IB5 OCM OCM ONP ONN ONP ONN VDD 0 outbuf
CWDP DIP  0 10f
CWDN DIN  0 10f
CWOP OUTP 0 30f
CWON OUTN 0 30f

.control
set num_threads=1
save time v(outp) v(outn) v(vcm) v(vdd)
tran 10n 120u 0 20n
let cm = (v(outp) + v(outn))/2
let vd = v(outp) - v(outn)

* whole chop periods, 4 us each; cm_drift_mv is the move over the last
* 20 us
meas tran cm_early avg cm from=83.5u to=99.5u
meas tran cm_late  avg cm from=103.5u to=119.5u
meas tran vcm_late avg v(vcm) from=103.5u to=119.5u
meas tran vd_late  avg vd from=103.5u to=119.5u
meas tran vdd_late avg v(vdd) from=103.5u to=119.5u
let cm_mv = 1000*(cm_late - vdd_late/2)
let cm_vcm_mv = 1000*(cm_late - vcm_late)
let cm_drift_mv = 1000*(cm_late - cm_early)
print cm_mv cm_vcm_mv cm_drift_mv
.endc
.end
