* spike.sp  modulator spike at the gain-stage input, code 16
.include ip/naichop.spice
.include benches/supply.inc
.include benches/controller.inc

* bridge at zero, CAL_EN low: the chopper runs at code 16
VBPD BP BCM 0
VBND BN BCM 0
VCLK CLKSRC 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
VRST RST_N  0 pwl(0 0 2u 0 2.01u {vdd})
VEN  CAL_EN 0 0

XDUT INP INN CALP CALN OUTP OUTN IBIAS PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD 0 naichop

* output load
* This record reads no converter samples, so the outputs keep the plain
* 1 pF load.
CLP OUTP 0 1p
CLN OUTN 0 1p

.control
set num_threads=1
save time v(ph) v(xdut.gip) v(xdut.gin)
* The step is held to 0.2 ns so that the spike's decay is resolved.
tran 0.1n 16u 0 0.2n
linearize v(ph) v(xdut.gip) v(xdut.gin)
set wr_singlescale
set wr_vecnames
wrdata spike.dat v(ph) v(xdut.gip) v(xdut.gin)
.endc
.end
