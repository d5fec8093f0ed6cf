* ----------------------------------------------------------------------------
* demod.spice  current-mode chopper demodulator
* ----------------------------------------------------------------------------

.subckt demod INP INN OUTP OUTN CSP CSN PH PHB VCM IB CMO CMI VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* IB is held 0.25 V above the diode by XRIB and doubles as the gate of the
* outer nfet cascodes, so the bias source must comply to 0.93 V (1.0 V at
* slow_cold).
XRIB  IB   nb   VSS sky130_fd_pr__res_high_po w=0.35 l=25
XMB0  nb   nb   VSS VSS sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9    as=2.9    pd=20.58 ps=20.58
XBN   vcp2 nb   VSS VSS sky130_fd_pr__nfet_01v8     w=1.2  l=2    ad=0.348  as=0.348  pd=2.98  ps=2.98
XBP   vbp  vbp  VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XRCP1 vbp  vcp1 VSS sky130_fd_pr__res_high_po w=0.35 l=170
XRCP2 vcp1 vcp2 VSS sky130_fd_pr__res_high_po w=0.35 l=250

* ----------------------------------------------------------------------------
* Transconductor
* ----------------------------------------------------------------------------
* Flipped followers hold s1/s2 on INP/INN minus a fixed Vgs, so the signal
* current is (INP-INN)/XRDEG times the follower's body-effect gain (about 0.86).
XIB1  d1   vbp  VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XIB2  d2   vbp  VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XM1   d1   INP  s1  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XM2   d2   INN  s2  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XRDEG s1   s2   VSS sky130_fd_pr__res_high_po w=0.35 l=358

* level shift into the feedback devices
XSF1  VDD  d1   g1  VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XSF2  VDD  d2   g2  VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XSS1  g1   nb   VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=4    ad=0.145  as=0.145  pd=1.58  ps=1.58
XSS2  g2   nb   VSS VSS sky130_fd_pr__nfet_01v8     w=0.5  l=4    ad=0.145  as=0.145  pd=1.58  ps=1.58

* feedback devices, cascoded to the same drain level as XMO1/XMO2
XKF1  s1   nb   f1  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XKF2  s2   nb   f2  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMF1  f1   g1   VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XMF2  f2   g2   VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58

* Follower loop compensation, 73 degrees of margin. Keep it small and to VSS
* because its current is taken from the signal path and shows up as phase lag.
XCD1  d1   VSS  sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCD2  d2   VSS  sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ----------------------------------------------------------------------------
* Lower output sources and commutator
* ----------------------------------------------------------------------------
* The switches sit between two cascodes. A cascode mismatch then cannot move
* the drain of XMO1/XMO2 in step with PH, which gave 1 to 2 mV of output offset
* with a single cascode.
XMO1  y1   g1   VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XMO2  y2   g2   VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XKN1  k1   nb   y1  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XKN2  k2   nb   y2  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XSN1  zp   PH   k1  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSN2  zn   PHB  k1  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSN3  zn   PH   k2  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSN4  zp   PHB  k2  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCN1  OUTP IB   zp  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XCN2  OUTN IB   zn  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Upper output sources and commutator
* ----------------------------------------------------------------------------
* two unit devices a side, ratioed to the common-mode diode XCL
XMP1A wa   CMI  VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMP1B wa   CMI  VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMP2A wb   CMI  VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMP2B wb   CMI  VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XKP1  ka   vcp1 wa  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XKP2  kb   vcp1 wb  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XSP1  wp   PHB  ka  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSP2  wn   PH   ka  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSP3  wn   PHB  kb  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSP4  wp   PH   kb  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCP1  OUTP vcp2 wp  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XCP2  OUTN vcp2 wn  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
XCT   tc   nb   VSS VSS sky130_fd_pr__nfet_01v8     w=1.2  l=2    ad=0.348  as=0.348  pd=2.98  ps=2.98
* The sense gate is split in two halves, one on each output, so the block
* needs no load of its own to find its common mode. The reference gate is
* split the same way, because a half-width lvt gate sits up to 17 mV off a
* whole one.
XCA1  ca   CSP  tc  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=1    ad=0.145  as=0.145  pd=1.58  ps=1.58
XCA2  ca   CSN  tc  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=1    ad=0.145  as=0.145  pd=1.58  ps=1.58
XCB1  CMO  VCM  tc  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=1    ad=0.145  as=0.145  pd=1.58  ps=1.58
XCB2  CMO  VCM  tc  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=1    ad=0.145  as=0.145  pd=1.58  ps=1.58
XCK   ca   ca   VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XCL   CMO  CMO  VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58

.ends demod
