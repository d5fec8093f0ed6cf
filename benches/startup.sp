* startup.sp  supply ramp with reset held, common-mode settling
.include ip/naichop.spice
.include benches/controller.inc
.include benches/converter.inc

* supplies
* VDD ramps from zero in 10 us; the bias current follows it as a real
* reference would.
VDD   VDD  0 pwl(0 0 10u {vdd})
VREF  VREF 0 pwl(0 0 10u {vref})
IREF  VDD  IBIAS pwl(0 0 10u 10u)

* inputs at mid-rail through the bridge arms
EBCM  BCM  0 VDD 0 0.5
RBP   BCM  INP 500
RBN   BCM  INN 500
XRCA  VREF CALP 0 sky130_fd_pr__res_high_po w=1.41 l=127
XRCB  CALP CALN 0 sky130_fd_pr__res_high_po w=5.73 l=6.75
XRCC  CALN 0    0 sky130_fd_pr__res_high_po w=1.41 l=387.5

* controls
VCLK CLKSRC 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
VRST RST_N  0 0
VEN  CAL_EN 0 {vdd}

* converter runs through the ramp
VCEN CONVEN 0 {vdd}

XDUT INP INN CALP CALN OUTP OUTN IBIAS PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD 0 naichop

.control
set num_threads=1
save time v(vdd) v(outp) v(outn) v(xdut.qp) v(xdut.qn) v(xdut.n1p) v(xdut.n1n) v(xdut.gop) v(xdut.gon) v(xdut.vcm)
tran 10n 40u 0 20n uic
linearize v(vdd) v(outp) v(outn) v(xdut.qp) v(xdut.qn) v(xdut.n1p) v(xdut.n1n) v(xdut.gop) v(xdut.gon) v(xdut.vcm)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(outp) v(outn) v(xdut.qp) v(xdut.qn) v(xdut.n1p) v(xdut.n1n) v(xdut.gop) v(xdut.gon) v(xdut.vcm)
.endc
.end
