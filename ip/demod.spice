* ----------------------------------------------------------------------------
* demod.spice  current-mode chopper demodulator
* ----------------------------------------------------------------------------

.subckt demod INP INN OUTP OUTN CSP CSN PH PHB VCM IB CMO CMI VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* XRIB holds IB 0.25 V above the diode, where the bias block's output was
* sized to sit (0.93 V, 1.0 V at slow_cold).
XRIB  IB   nb   VSS sky130_fd_pr__res_high_po w=0.35 l=25                                                  $ 0.25 V at 10 uA
XMB0  nb   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=10    l=2     ad=2.9    as=2.9    pd=20.58 ps=20.58 $ 10 uA diode, long for mirror accuracy
XBN   vcp2 nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=1.2   l=2     ad=0.348  as=0.348  pd=2.98  ps=2.98  $ 0.9 uA into the pfet chain
XBP   vbp  vbp  VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ unit of the follower sources
XRCP1 vbp  vcp1 VSS sky130_fd_pr__res_high_po w=0.35 l=170                                                 $ Vsd of the upper sources
XRCP2 vcp1 vcp2 VSS sky130_fd_pr__res_high_po w=0.35 l=250                                                 $ room for the upper switches

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* Flipped followers hold s1/s2 on INP/INN minus a fixed Vgs, with the
* follower's body-effect gain of about 0.86. XMF1/XMF2 take whatever the
* output resistors and the reference tap draw, so XM1/XM2 keep their current.
XIB1  d1   vbp  VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 0.9 uA, as XBP
XIB2  d2   vbp  VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XIB1
XM1   d1   INP  s1   VSS sky130_fd_pr__nfet_01v8_lvt w=2     l=1     ad=0.58   as=0.58   pd=4.58  ps=4.58  $ lvt for s1 room at slow_cold
XM2   d2   INN  s2   VSS sky130_fd_pr__nfet_01v8_lvt w=2     l=1     ad=0.58   as=0.58   pd=4.58  ps=4.58  $ as XM1

* level shift into the feedback devices
XSF1  VDD  d1   g1   VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ about 0.6 V of shift
XSF2  VDD  d2   g2   VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XSF1
XSS1  g1   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5   l=4     ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 0.23 uA
XSS2  g2   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5   l=4     ad=0.145  as=0.145  pd=1.58  ps=1.58  $ as XSS1

* feedback devices
XKF1  s1   nb   f1   VSS sky130_fd_pr__nfet_01v8_lvt w=3     l=0.5   ad=0.87   as=0.87   pd=6.58  ps=6.58  $ keeps XMF1's drain still
XKF2  s2   nb   f2   VSS sky130_fd_pr__nfet_01v8_lvt w=3     l=0.5   ad=0.87   as=0.87   pd=6.58  ps=6.58  $ as XKF1
XMF1  f1   g1   VSS  VSS sky130_fd_pr__nfet_01v8     w=3     l=2     ad=0.87   as=0.87   pd=6.58  ps=6.58  $ 1.2 to 2.6 uA, d1 below 1.4 V at slow_cold
XMF2  f2   g2   VSS  VSS sky130_fd_pr__nfet_01v8     w=3     l=2     ad=0.87   as=0.87   pd=6.58  ps=6.58  $ as XMF1

* Follower loop compensation, 62 to 75 degrees of margin over the input
* swing at the three corners, from a voltage injected at XSF1's gate. The
* loop crosses at 4.5 to 8 MHz and keeps a gain of 17 or more at 250 kHz.
XCD1  d1   VSS  sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                                        $ 0.4 pF
XCD2  d2   VSS  sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                                        $ as XCD1

* ----------------------------------------------------------------------------
* Output resistors
* ----------------------------------------------------------------------------
* The signal current is the current of XRA/XRB, each from a node held still
* (oa/ob) to a follower output, so the gain is set by these resistors
* against the output stage's R2 and no mirror ratio enters it. Their width
* is R2's, so the ratio holds over the resistor corners.
XRA   oa   s1   VSS sky130_fd_pr__res_high_po w=0.35 l=350                                                 $ 0.35 Mohm, full scale 0.5 uA peak
XRB   ob   s2   VSS sky130_fd_pr__res_high_po w=0.35 l=350                                                 $ as XRA

* reference of oa/ob
* r sits a resistor drop above the common mode of s1/s2, so oa/ob stay
* above the followers' peaks and below the output's common mode at every
* corner. The drop is XIR's current on resistors, which sets the resistors'
* standing current to about 0.75 uA.
XRM1  s1   m    VSS sky130_fd_pr__res_high_po w=0.35 l=1000                                                $ 1 Mohm tap, 0.17 uA peak into the followers
XRM2  m    s2   VSS sky130_fd_pr__res_high_po w=0.35 l=1000                                                $ as XRM1
XRR   r    m    VSS sky130_fd_pr__res_high_po w=0.35 l=550                                                 $ with the tap, 0.25 V above s1/s2
XIR   r    vbp  VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=3     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 0.25 uA

* ----------------------------------------------------------------------------
* Regulated cascodes
* ----------------------------------------------------------------------------
* Each amplifier holds oa (ob) on r through XMCA (XMCB), which passes the
* resistor's current to the commutator unchanged. Their loops cross at 3 to
* 6 MHz with 73 degrees or more and keep a gain of 13 or more at 250 kHz.
XTA   qa   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5   l=4     ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 0.23 uA tail
XAA1  ea   oa   qa   VSS sky130_fd_pr__nfet_01v8_lvt w=8     l=1     ad=2.32   as=2.32   pd=16.58 ps=16.58 $ wide, so the tail keeps 0.09 V at slow_cold
XAA2  ha   r    qa   VSS sky130_fd_pr__nfet_01v8_lvt w=8     l=1     ad=2.32   as=2.32   pd=16.58 ps=16.58 $ as XAA1
XLA1  ea   ha   VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ mirror load
XLA2  ha   ha   VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XLA1
XCEA  ea   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                          $ 50 fF, sets the crossing
XMCA  k1   ea   oa   VSS sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ lvt, gate below VDD at slow_cold

XTB   qb   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5   l=4     ad=0.145  as=0.145  pd=1.58  ps=1.58  $ as XTA
XAB1  eb   ob   qb   VSS sky130_fd_pr__nfet_01v8_lvt w=8     l=1     ad=2.32   as=2.32   pd=16.58 ps=16.58 $ as XAA1
XAB2  hb   r    qb   VSS sky130_fd_pr__nfet_01v8_lvt w=8     l=1     ad=2.32   as=2.32   pd=16.58 ps=16.58 $ as XAA1
XLB1  eb   hb   VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XLA1
XLB2  hb   hb   VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XLA1
XCEB  eb   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                          $ as XCEA
XMCB  k2   eb   ob   VSS sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5   ad=1.16   as=1.16   pd=8.58  ps=8.58  $ as XMCA

* lower commutator
* The switches sit at the output's common mode, so they are lvt: an
* nfet_01v8 is barely on there at slow_cold. The regulated cascode's
* current does not depend on its drain, so no second cascode is needed.
XSN1  OUTP PH   k1   VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ small, charge into the outputs
XSN2  OUTN PHB  k1   VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XSN1
XSN3  OUTN PH   k2   VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XSN1
XSN4  OUTP PHB  k2   VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XSN1

* ----------------------------------------------------------------------------
* Upper output sources and commutator
* ----------------------------------------------------------------------------
* The switches sit between two cascodes. A cascode mismatch then cannot move
* the drain of the sources in step with PH.
XMP1A wa   CMI  VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two units a side, ratioed to XCL
XMP1B wa   CMI  VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XMP1A
XMP2A wb   CMI  VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XMP1A
XMP2B wb   CMI  VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XMP1A
XKP1  ka   vcp1 wa   VDD sky130_fd_pr__pfet_01v8     w=2     l=0.5   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ inner cascode
XKP2  kb   vcp1 wb   VDD sky130_fd_pr__pfet_01v8     w=2     l=0.5   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ as XKP1
XSP1  wp   PHB  ka   VDD sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum switch
XSP2  wn   PH   ka   VDD sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XSP1
XSP3  wn   PHB  kb   VDD sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XSP1
XSP4  wp   PH   kb   VDD sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XSP1
XCP1  OUTP vcp2 wp   VDD sky130_fd_pr__pfet_01v8     w=2     l=0.5   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ outer cascode
XCP2  OUTN vcp2 wn   VDD sky130_fd_pr__pfet_01v8     w=2     l=0.5   ad=0.58   as=0.58   pd=4.58  ps=4.58  $ as XCP1

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
XCT   tc   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=1.2   l=2     ad=0.348  as=0.348  pd=2.98  ps=2.98  $ 0.9 uA tail
* The sense gate is split in two halves, one on each output, so the block
* needs no load of its own to find its common mode. The reference gate is
* split the same way, because a half-width lvt gate sits up to 17 mV off a
* whole one.
XCA1  ca   CSP  tc   VSS sky130_fd_pr__nfet_01v8_lvt w=0.5   l=1     ad=0.145  as=0.145  pd=1.58  ps=1.58  $ half gate
XCA2  ca   CSN  tc   VSS sky130_fd_pr__nfet_01v8_lvt w=0.5   l=1     ad=0.145  as=0.145  pd=1.58  ps=1.58  $ as XCA1
XCB1  CMO  VCM  tc   VSS sky130_fd_pr__nfet_01v8_lvt w=0.5   l=1     ad=0.145  as=0.145  pd=1.58  ps=1.58  $ as XCA1
XCB2  CMO  VCM  tc   VSS sky130_fd_pr__nfet_01v8_lvt w=0.5   l=1     ad=0.145  as=0.145  pd=1.58  ps=1.58  $ as XCA1
XCK   ca   ca   VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ matches XCL
XCL   CMO  CMO  VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ unit of the upper sources

.ends demod
