* outbuf.sp  output stage under its loads: 1 pF, 10 Mohm, converter

* Three copies of the in-phase path of the IP (demodulator and output stage,
* each with its own bias block) read one node-1 source: copy A drives 1 pF a
* side, copy B adds 10 Mohm across its outputs, and copy C drives the
* converter's sampler. Node 1 carries the full-scale band-pass output,
* 0.2 V peak across the pair at 250 kHz around 0.57 VDD, in phase with PH.
* This is a block bench: the band-pass is a bench source.
.include benches/converter.inc

* supplies
VDD  VDD  0 {vdd}
VAUX VAUX 0 {vdd}

* clock and chop phase
* PH changes on rising clock edges, as the controller makes it, and both
* pass the product's drivers.
VCLK CLKSRC 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
XCKA CLKSRC CLKB VDD 0 drv_inv
XCKB CLKB   CLK  VDD 0 drv_inv
CWCK CLK 0 50f    $ estimate, clock route
VPH  PH 0 pulse(0 {vdd} 0.5u 2n 2n 1.998u 4u)
XDRV PH 0 0 0 0 0 0 0 0 0
+    SBD SBDB SBX SBXB SCD SCDB SCX SCXB PHD PHDB PQD PQDB HALF BT4 BT3 BT2 BT1 BT0 STB DMP VDD 0 drivers
VCEN CONVEN 0 {vdd}

* node 1
EN1  N1C 0 VDD 0 0.57
VS1P N1P N1C sin(0 0.1 250k 0.5u)
VS1N N1C N1N sin(0 0.1 250k 0.5u)

* copy A, 1 pF
IRA  VAUX IBA 10u
XBA  IBA VCMA IB1A IB2A IB3A IB4A IB5A VDD 0 bias_full
XDA  N1P N1N DAP DAN DAP DAN PHD PHDB VCMA IB3A DCA DCA VDD 0 demod
XOA  DAP DAN OAP OAN OAP OAN PHD PHDB VCMA IB5A OCA OCA ONPA ONNA ONPA ONNA VDD 0 outbuf
CWDAP DAP 0 10f
CWDAN DAN 0 10f
CWOAP OAP 0 30f
CWOAN OAN 0 30f
CLAP  OAP 0 1p
CLAN  OAN 0 1p

* copy B, 1 pF and 10 Mohm
IRB  VAUX IBB 10u
XBB  IBB VCMB IB1B IB2B IB3B IB4B IB5B VDD 0 bias_full
XDB  N1P N1N DBP DBN DBP DBN PHD PHDB VCMB IB3B DCB DCB VDD 0 demod
XOB  DBP DBN OBP OBN OBP OBN PHD PHDB VCMB IB5B OCB OCB ONPB ONNB ONPB ONNB VDD 0 outbuf
CWDBP DBP 0 10f
CWDBN DBN 0 10f
CWOBP OBP 0 30f
CWOBN OBN 0 30f
CLBP  OBP 0 1p
CLBN  OBN 0 1p
RLB   OBP OBN 10meg

* copy C, converter
IRC  VAUX IBC 10u
XBC  IBC VCMC IB1C IB2C IB3C IB4C IB5C VDD 0 bias_full
XDC  N1P N1N DCP DCN DCP DCN PHD PHDB VCMC IB3C DCC DCC VDD 0 demod
XOC  DCP DCN OUTP OUTN OUTP OUTN PHD PHDB VCMC IB5C OCC OCC ONPC ONNC ONPC ONNC VDD 0 outbuf
CWDCP DCP 0 10f
CWDCN DCN 0 10f
CWOCP OUTP 0 30f
CWOCN OUTN 0 30f

.control
set num_threads=1
save time v(oap) v(oan) v(obp) v(obn) v(outp) v(outn) v(sp) v(sn) v(sample)
tran 10n 120u 0 20n
linearize v(oap) v(oan) v(obp) v(obn) v(outp) v(outn) v(sp) v(sn) v(sample)
set wr_singlescale
set wr_vecnames
wrdata outbuf.dat v(oap) v(oan) v(obp) v(obn) v(outp) v(outn) v(sp) v(sn) v(sample)
.endc
.end
