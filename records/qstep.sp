quadrature path step response to a code change
* ----------------------------------------------------------------------------
* qstep.sp  quadrature reading after a code step, logic from bench sources
* ----------------------------------------------------------------------------
* Code 8 until 40 us, then code 4, with the calibration input selected. DUMP
* opens an integration window 23.5 us into each 32 us step, as the
* controller does, and the reading at each window's end is printed: the
* step from 8 to 4 (71.5 us) and the same code one step later (103.5 us).
.include ip/naichop.spice
.include benches/supply.inc

VBPD BP BCM 0
VBND BN BCM 0

* logic: PH 250 kHz, PQ one clock late, CAL high
VPH  PH     0 pulse(0 {vdd} 1u 1n 1n 1.999u 4u)
VPQ  PQ     0 pulse(0 {vdd} 2u 1n 1n 1.999u 4u)
VCAL CAL    0 {vdd}
VSTB STROBE 0 0
VDMP DUMP   0 pwl(0 {vdd} 31.5u {vdd} 31.501u 0 40.5u 0 40.501u {vdd}
+                 63.5u {vdd} 63.501u 0 72.5u 0 72.501u {vdd}
+                 95.5u {vdd} 95.501u 0 104.5u 0 104.501u {vdd})
VT4  T4     0 0
VT3  T3     0 pwl(0 {vdd} 40u {vdd} 40.001u 0)
VT2  T2     0 pwl(0 0 40u 0 40.001u {vdd})
VT1  T1     0 0
VT0  T0     0 0

XDUT INP INN CALP CALN OUTP OUTN IBIAS PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD 0 naichop

* output load
* This record reads no converter samples, so the outputs keep the plain
* 1 pF load.
CLP OUTP 0 1p
CLN OUTN 0 1p

.control
set num_threads=1
save time v(xdut.n1p) v(xdut.n1n) v(xdut.qp) v(xdut.qn)
tran 10n 106u 0 20n
let q = v(xdut.qp) - v(xdut.qn)
meas tran q_code8 find q at=39.5u
meas tran q_step find q at=71.5u
meas tran q_settled find q at=103.5u
let q_code8_mv = 1000*q_code8
let q_step_mv = 1000*q_step
let q_settled_mv = 1000*q_settled
print q_code8_mv q_step_mv q_settled_mv
linearize v(xdut.n1p) v(xdut.n1n) v(xdut.qp) v(xdut.qn)
set wr_singlescale
set wr_vecnames
wrdata qstep.dat v(xdut.n1p) v(xdut.n1n) v(xdut.qp) v(xdut.qn)
.endc
.end
