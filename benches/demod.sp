* demod.sp  in-phase demodulator alone, output offset under mismatch

* The demodulator is driven here by bench sources, not by the band-pass: a
* block bench. Node 1 sees only the demodulator's gates (current-mode
* input), so the source impedance of node 1 does not enter its offset.

* supplies and bias, IBIAS of 10 uA as in the other benches
VDD  VDD  0 {vdd}
VAUX VAUX 0 {vdd}
IREF VAUX IBIAS 10u
XBIAS IBIAS VCM IB1 IB2 IB3 IB4 VDD 0 bias

* node 1 held at 0.57 VDD with no signal, so all that reaches OUTP/OUTN is
* the demodulator's own offset. In the startup runs node 1 sits at 0.54 to
* 0.60 VDD over the CI corners.
EN1  N1 0 VDD 0 0.57

* chop phase through the product's drivers, 2 ns edges from the source;
* the other logic inputs are held low
VPH  PH 0 pulse(0 {vdd} 1u 2n 2n 1.998u 4u)
XDRV PH 0 0 0 0 0 0 0 0 0
+    SBD SBDB SBX SBXB SCD SCDB SCX SCXB PHD PHDB PQD PQDB HALF BT4 BT3 BT2 BT1 BT0 STB DMP VDD 0 drivers

XDUT N1 N1 OUTP OUTN CT PHD PHDB VCM IB3 DCI DCI VDD 0 demod
* the top level's wire estimate to the pad ring and the 1 pF output load
CWOP OUTP 0 30f
CWON OUTN 0 30f
CLP  OUTP 0 1p
CLN  OUTN 0 1p

.control
set num_threads=1
save time v(outp) v(outn)
tran 10n 140u 0 20n
let vd = v(outp) - v(outn)
* whole chop periods: 4 us each, so 16 us is four of them. drift_out_mv
* shows how far the output still moves 40 us before the end.
meas tran vos_early avg vd from=84u to=100u
meas tran vos_late  avg vd from=124u to=140u
let vos_out_mv = 1000*vos_late
let drift_out_mv = 1000*(vos_late - vos_early)
print vos_out_mv drift_out_mv
.endc
.end
