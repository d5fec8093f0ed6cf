* ----------------------------------------------------------------------------
* outbuf.spice  output filter and buffer with offset nulling
* ----------------------------------------------------------------------------

.subckt outbuf INP INN OUTP OUTN FBP FBN PH PHB VCM IB CMO CMI NULP NULN TRMP TRMN VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* IB sits 0.25 V above the diode and is the gate of the upper lvt cascodes of
* the nulling amplifier, as in the demodulator.
XRIB  IB   nb   VSS sky130_fd_pr__res_high_po w=0.35 l=125                                                 $ 0.25 V at 2 uA
XMB0  nb   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=8     l=2     ad=2.32   as=2.32   pd=16.58 ps=16.58 $ 2 uA at low density, so the tails keep Vds at slow_cold

* pfet cascode gates
XBN   vcp2 nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=2     l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 0.5 uA into the chain
XBP   vbp  vbp  VDD  VDD sky130_fd_pr__pfet_01v8     w=2.5   l=2     ad=0.725  as=0.725  pd=5.58  ps=5.58  $ density of the fold sources
XRCP1 vbp  vcp1 VSS sky130_fd_pr__res_high_po w=0.35 l=400                                                 $ 0.16 V, Vsd of the fold sources
XRCP2 vcp1 vcp2 VSS sky130_fd_pr__res_high_po w=0.35 l=540                                                 $ 0.22 V across the switches

* ----------------------------------------------------------------------------
* Filter network
* ----------------------------------------------------------------------------
* Third order: the demodulator's current charges C4 and flows through R4
* into a multiple-feedback pair, so the pole of R4 with C4 comes ahead of the
* pair. R2 alone sets the transimpedance, 1.58 Mohm a side, against the
* demodulator's 0.35 Mohm output resistors; R4 and R3 carry no DC in the
* gain. At typical the pair sits at 30 kHz with Q 0.66 and the real pole at
* 149 kHz, -3 dB near 27 kHz. In a linear model with the band-pass envelope
* ahead (make output_filter), the output comes back within 0.1 % 63 to
* 67 us after an overload, against 100 to 118 us for the former 20 kHz
* Butterworth pair, whose 0.19 % undershoot held it outside 0.1 %; the
* three poles also take 1.6 times more off the 500 kHz ripple than that
* pair.
* R3 is small, so the pair's input node moves by only C2*R3 times the
* output's slope, 0.06 V differential after an overload in the linear
* model, and R4 is small, so the demodulator's outputs step by 0.36 V
* differential at most there. C2 is larger than the pair alone needs: with
* 2.4 pF and 0.1 Mohm (C2*R3 of 0.24 us) the gain to the sampler moved by
* 0.49 % at slow_cold, with 3.6 pF and 0.15 Mohm by 0.32 % (outbuf bench).
* On transistors at slow_cold (a copy of the linearity deck cut to the
* overload) the output dips 0.2 % below its final value 60 to 90 us after
* an overload, which the linear model does not show. The nulling
* integrator's trim, about 25 mV off while the output is clipped, returns
* over the 40 us before it.
XR4P  INP  mp   VSS sky130_fd_pr__res_high_po w=0.35 l=302                                                 $ 0.30 Mohm, the real pole with XC4
XR4N  INN  mn   VSS sky130_fd_pr__res_high_po w=0.35 l=302                                                 $ as XR4P
XC4   INP  INN  sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5                                                   $ 4.75 pF floating, 10 pF a side with XCGP/XCGN
XR2P  mp   FBN  VSS sky130_fd_pr__res_high_po w=0.35 l=1592                                                $ gain
XR2N  mn   FBP  VSS sky130_fd_pr__res_high_po w=0.35 l=1592                                                $ as XR2P
XR3P  mp   XP   VSS sky130_fd_pr__res_high_po w=0.35 l=151                                                 $ 0.15 Mohm, Q of the pair with XC1 and XC2
XR3N  mn   XN   VSS sky130_fd_pr__res_high_po w=0.35 l=151                                                 $ as XR3P
XC2P  XP   FBN  sky130_fd_pr__cap_mim_m3_1 w=42.2 l=42.2                                                   $ 3.6 pF, also the feedback that settles the sampler's kick
XC2N  XN   FBP  sky130_fd_pr__cap_mim_m3_1 w=42.2 l=42.2                                                   $ as XC2P
XC1   mp   mn   sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6                                                   $ 6 pF floating, 12 pF a side

* These grounded caps hold the demodulator's common-mode loop; XC4 is
* trimmed for them.
XCGP  INP  VSS  sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                       $ 0.5 pF
XCGN  INN  VSS  sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                       $ as XCGP

* ----------------------------------------------------------------------------
* Opamp
* ----------------------------------------------------------------------------

* first stage
* The sampler's kick reaches XP/XN through C2 almost whole, up to 0.27 V
* differential. The pair is degenerated so that it stays linear there;
* otherwise the nulling loop holds the wrong average and the sampled output
* moves by 0.5 % at full scale.
XT1A  t1   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=4     l=2     ad=1.16   as=1.16   pd=8.58  ps=8.58  $ unit, about 1 uA
XT1B  t1   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=4     l=2     ad=1.16   as=1.16   pd=8.58  ps=8.58  $ as XT1A
XM1   d1   XP   s1   VSS sky130_fd_pr__nfet_01v8_lvt w=10    l=2     ad=2.9    as=2.9    pd=20.58 ps=20.58 $ lvt for 0.81 V input at slow_cold
XM2   d2   XN   s2   VSS sky130_fd_pr__nfet_01v8_lvt w=10    l=2     ad=2.9    as=2.9    pd=20.58 ps=20.58 $ as XM1
XRE1  s1   t1   VSS sky130_fd_pr__res_high_po w=0.35 l=100                                                 $ 0.1 V at 1 uA
XRE2  s2   t1   VSS sky130_fd_pr__res_high_po w=0.35 l=100                                                 $ as XRE1
XMP1A d1   CMI  VDD  VDD sky130_fd_pr__pfet_01v8     w=2     l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two units a side, ratioed to XCL
XMP1B d1   CMI  VDD  VDD sky130_fd_pr__pfet_01v8     w=2     l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58  $ as XMP1A
XMP2A d2   CMI  VDD  VDD sky130_fd_pr__pfet_01v8     w=2     l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58  $ as XMP1A
XMP2B d2   CMI  VDD  VDD sky130_fd_pr__pfet_01v8     w=2     l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58  $ as XMP1A

* trim pair
XTTA  tt   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=1     l=5     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ small unit, 0.1 uA
XTTB  tt   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=1     l=5     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XTTA
XMT1  d1   TRMN tt   VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=2     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ range of about 25 mV at the input
XMT2  d2   TRMP tt   VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=2     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XMT1

* second stage
XM5   OUTP d1   VDD  VDD sky130_fd_pr__pfet_01v8     w=16    l=0.5   ad=4.64   as=4.64   pd=32.58 ps=32.58 $ 60 uS for the second pole with 1 pF
XM6   OUTN d2   VDD  VDD sky130_fd_pr__pfet_01v8     w=16    l=0.5   ad=4.64   as=4.64   pd=32.58 ps=32.58 $ as XM5
XM7   OUTP nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=16    l=2     ad=4.64   as=4.64   pd=32.58 ps=32.58 $ four units, 4 uA
XM8   OUTN nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=16    l=2     ad=4.64   as=4.64   pd=32.58 ps=32.58 $ as XM7

* Miller compensation
XRZ1  d1   z1   VSS sky130_fd_pr__res_high_po w=0.35 l=25                                                  $ 25 kohm, about 1.5/gm of XM5
XRZ2  d2   z2   VSS sky130_fd_pr__res_high_po w=0.35 l=25                                                  $ as XRZ1
XCC1  z1   OUTP sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5                                                   $ 0.27 pF, 3 MHz loop
XCC2  z2   OUTN sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5                                                   $ as XCC1

* ----------------------------------------------------------------------------
* Output common mode
* ----------------------------------------------------------------------------
* XCA and XCB are the loop's fast path. Their degeneration keeps it slower
* than the differential loop, but leaves about 1.3 uS, so a mismatch of a
* few percent between the tails and the loads would stand as tens of mV at
* the output. The error amplifier integrates what is left and moves XCB's
* gate, which holds the output to its own offset.
XRS1  OUTP cs   VSS sky130_fd_pr__res_high_po w=0.35 l=1000                                                $ 1 Mohm, 0.25 uA at full scale
XRS2  OUTN cs   VSS sky130_fd_pr__res_high_po w=0.35 l=1000                                                $ as XRS1
XCS1  OUTP cs   sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                         $ 53 fF, keeps the tap flat past the loop
XCS2  OUTN cs   sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                         $ as XCS1

* fast path
* XT2B adds half the trim tail, so XCA and XCB balance with XCB's gate at
* VCM.
XT2A  t2   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=4     l=2     ad=1.16   as=1.16   pd=8.58  ps=8.58  $ unit, half the first-stage tail
XT2B  t2   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=1     l=5     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ small unit
XCA   CMO  cs   sa2  VSS sky130_fd_pr__nfet_01v8_lvt w=4     l=1     ad=1.16   as=1.16   pd=8.58  ps=8.58  $ lvt for 0.81 V at slow_cold
XCB   ck   vr   sb2  VSS sky130_fd_pr__nfet_01v8_lvt w=4     l=1     ad=1.16   as=1.16   pd=8.58  ps=8.58  $ as XCA
XRCA  sa2  t2   VSS sky130_fd_pr__res_high_po w=0.35 l=300                                                 $ 0.14 V, gm down by four
XRCB  sb2  t2   VSS sky130_fd_pr__res_high_po w=0.35 l=300                                                 $ as XRCA
XCL   CMO  CMO  VDD  VDD sky130_fd_pr__pfet_01v8     w=2     l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58  $ unit of the loads
XCK   ck   ck   VDD  VDD sky130_fd_pr__pfet_01v8     w=2     l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches XCA's drain

* error amplifier
* It reads a tap of its own, because its gate on cs would undo XCS1 and
* XCS2 and cost about 12 degrees of margin. The integrator's cap is split
* between the rails so that vr comes up at VDD/2 with the supply. From 0 V
* it slewed for about 20 us after the supply ramp.
XRS3  OUTP ct   VSS sky130_fd_pr__res_high_po w=0.35 l=1000                                                $ as XRS1
XRS4  OUTN ct   VSS sky130_fd_pr__res_high_po w=0.35 l=1000                                                $ as XRS1
XTE   te   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=1     l=5     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ small unit, 0.1 uA
XEA   vr   ct   te   VSS sky130_fd_pr__nfet_01v8_lvt w=8     l=4     ad=2.32   as=2.32   pd=16.58 ps=16.58 $ about 1 mV sigma, lvt for 0.81 V at slow_cold
XEB   ve   VCM  te   VSS sky130_fd_pr__nfet_01v8_lvt w=8     l=4     ad=2.32   as=2.32   pd=16.58 ps=16.58 $ as XEA
XEK   ve   ve   VDD  VDD sky130_fd_pr__pfet_01v8     w=20    l=4     ad=5.8    as=5.8    pd=40.58 ps=40.58 $ weak inversion, leaves XEB 0.23 V at slow_cold
XEL   vr   ve   VDD  VDD sky130_fd_pr__pfet_01v8     w=20    l=4     ad=5.8    as=5.8    pd=40.58 ps=40.58 $ as XEK
XCE1  vr   VSS  sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                                       $ 2 pF, unity gain near 65 kHz against the loop's 1.2 MHz
XCE2  vr   VDD  sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                                       $ as XCE1

* ----------------------------------------------------------------------------
* Nulling amplifier
* ----------------------------------------------------------------------------
* It reads XP - XN through a chopper on PH, integrates the demodulated
* current on XCI, and drives the trim pair. The pair, its fold sources and
* its lower sources all sit inside the choppers, and the switches sit
* between two cascodes, as in the demodulator.

* input filter
* The filter takes the sampler's spikes at XP/XN down to a few mV before
* the pair, which would otherwise rectify them. It passes the average.
XRFP  XP   xfp  VSS sky130_fd_pr__res_high_po w=0.35 l=500                                                 $ 0.5 Mohm
XRFN  XN   xfn  VSS sky130_fd_pr__res_high_po w=0.35 l=500                                                 $ as XRFP
XCF   xfp  xfn  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                       $ 1 pF floating, 160 kHz

* input chopper
XSI1  ga1  PH   xfp  VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 70 kohm at 0.81 V at slow_cold, little charge at X
XSI2  ga1  PHB  xfn  VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XSI1
XSI3  ga2  PH   xfn  VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XSI1
XSI4  ga2  PHB  xfp  VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XSI1

* pair and fold
XTA   ta   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=1     l=2.5   ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 0.2 uA
XMA1  f1   ga1  ta   VSS sky130_fd_pr__nfet_01v8_lvt w=8     l=4     ad=2.32   as=2.32   pd=16.58 ps=16.58 $ large for a small chopped offset and ripple
XMA2  f2   ga2  ta   VSS sky130_fd_pr__nfet_01v8_lvt w=8     l=4     ad=2.32   as=2.32   pd=16.58 ps=16.58 $ as XMA1
XPA1A f1   cma  VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ two units a side, ratioed to XCLA
XPA1B f1   cma  VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XPA1A
XPA2A f2   cma  VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XPA1A
XPA2B f2   cma  VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XPA1A
XKP1  ka   vcp1 f1   VDD sky130_fd_pr__pfet_01v8     w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ holds the fold node still
XKP2  kb   vcp1 f2   VDD sky130_fd_pr__pfet_01v8     w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XKP1
XSP1  wp   PHB  ka   VDD sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum switch
XSP2  wn   PH   ka   VDD sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XSP1
XSP3  wn   PHB  kb   VDD sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XSP1
XSP4  wp   PH   kb   VDD sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XSP1
XCP1  NULP vcp2 wp   VDD sky130_fd_pr__pfet_01v8     w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ output cascode
XCP2  NULN vcp2 wn   VDD sky130_fd_pr__pfet_01v8     w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XCP1

* lower sources
XMO1  y1   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=1     l=5     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ small unit, 0.1 uA
XMO2  y2   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=1     l=5     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XMO1
XKN1  k1   nb   y1   VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ lvt on the diode voltage
XKN2  k2   nb   y2   VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XKN1
XSN1  zp   PH   k1   VSS sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum switch
XSN2  zn   PHB  k1   VSS sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XSN1
XSN3  zn   PH   k2   VSS sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XSN1
XSN4  zp   PHB  k2   VSS sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XSN1
XCN1  NULP IB   zp   VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ output cascode
XCN2  NULN IB   zn   VSS sky130_fd_pr__nfet_01v8_lvt w=1     l=1     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ as XCN1

* integrator
* The double cascodes give well over 1 Gohm, so the loop's DC gain is
* about 10^4. XCI puts its unity gain near 10 kHz.
XCI   NULP NULN sky130_fd_pr__cap_mim_m3_1 w=55 l=55                                                       $ 6 pF floating
XCIP  NULP VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                       $ 0.2 pF, common-mode loop
XCIN  NULN VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                       $ as XCIP

* common mode
XTC   tc   nb   VSS  VSS sky130_fd_pr__nfet_01v8     w=1     l=2.5   ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 0.2 uA
XCAA  caa  NULP tc   VSS sky130_fd_pr__nfet_01v8_lvt w=0.5   l=1     ad=0.145  as=0.145  pd=1.58  ps=1.58  $ half gates, one on each output
XCAB  caa  NULN tc   VSS sky130_fd_pr__nfet_01v8_lvt w=0.5   l=1     ad=0.145  as=0.145  pd=1.58  ps=1.58  $ as XCAA
XCBA  cma  VCM  tc   VSS sky130_fd_pr__nfet_01v8_lvt w=0.5   l=1     ad=0.145  as=0.145  pd=1.58  ps=1.58  $ reference in the same halves
XCBB  cma  VCM  tc   VSS sky130_fd_pr__nfet_01v8_lvt w=0.5   l=1     ad=0.145  as=0.145  pd=1.58  ps=1.58  $ as XCBA
XCKA  caa  caa  VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ matches XCLA
XCLA  cma  cma  VDD  VDD sky130_fd_pr__pfet_01v8     w=1     l=4     ad=0.29   as=0.29   pd=2.58  ps=2.58  $ unit of the fold sources

.ends outbuf
