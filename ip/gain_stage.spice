* ----------------------------------------------------------------------------
* gain_stage.spice  folded-cascode amplifier, closed-loop gain 10
* ----------------------------------------------------------------------------

.subckt gain_stage INP INN OUTP OUTN FBP FBN VCM IB CMO CMI VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* IB reference, cascoded so its Vds matches the tail and the sinks
XB0   IBN   IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=16  l=2   ad=4.64  as=4.64  pd=32.58  ps=32.58
XB0C  IB    NC    IBN   VSS  sky130_fd_pr__nfet_01v8     w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58

* PB reference, 5 uA
* XB1 is left without a cascode: with one on NC the bias has a zero-current state.
XB1   PB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=8   l=2   ad=2.32  as=2.32  pd=16.58  ps=16.58
XB2   PBX   PB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58
XB2C  PB    PC    PBX   VDD  sky130_fd_pr__pfet_01v8     w=4   l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58

* NMOS cascode gate, sinks at 0.21 to 0.26 V
XB3   NC    PB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58
XB4   NC    NC    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1   l=3   ad=0.29  as=0.29  pd=2.58   ps=2.58

* PMOS cascode gate
* The pfet_01v8 threshold is about 1.1 V at slow_cold, so PC sits near 0.22 V
* there and the fold sources keep 0.22 V.
XB5   PC    IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=8   l=2   ad=2.32  as=2.32  pd=16.58  ps=16.58
XB6   PC    PC    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2   l=1.5 ad=0.58  as=0.58  pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------

* tail 100 uA, 0.20 V at slow_cold
XT    TAIL  IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=160 l=2   ad=46.40 as=46.40 pd=320.58 ps=320.58

* gm 1.1 mS per side in weak inversion, sets loop gain and noise
XIP   FOLDN SUMP  TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=80  l=0.5 ad=23.20 as=23.20 pd=160.58 ps=160.58
XIN   FOLDP SUMN  TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=80  l=0.5 ad=23.20 as=23.20 pd=160.58 ps=160.58

* ----------------------------------------------------------------------------
* Folded cascode branches
* ----------------------------------------------------------------------------

* fixed sources, 47 uA
XSP   FOLDP PB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=77  l=0.5 ad=22.33 as=22.33 pd=154.58 ps=154.58
XSN   FOLDN PB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=77  l=0.5 ad=22.33 as=22.33 pd=154.58 ps=154.58

* common-mode controlled sources, 14 uA (3 times the CMO diode)
XQP   FOLDP CMI   VDD   VDD  sky130_fd_pr__pfet_01v8     w=24  l=0.5 ad=6.96  as=6.96  pd=48.58  ps=48.58
XQN   FOLDN CMI   VDD   VDD  sky130_fd_pr__pfet_01v8     w=24  l=0.5 ad=6.96  as=6.96  pd=48.58  ps=48.58

* PMOS cascodes, 10 uA, wide for a low source-gate voltage
XCP   OUTP  PC    FOLDP VDD  sky130_fd_pr__pfet_01v8     w=40  l=0.5 ad=11.60 as=11.60 pd=80.58  ps=80.58
XCN   OUTN  PC    FOLDN VDD  sky130_fd_pr__pfet_01v8     w=40  l=0.5 ad=11.60 as=11.60 pd=80.58  ps=80.58

* NMOS cascodes and sinks, 10 uA
* Sink length is 2 um to hold their flicker noise to 2.7 nV/rtHz input-referred.
XKP   OUTP  NC    SINKP VSS  sky130_fd_pr__nfet_01v8     w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58
XKN   OUTN  NC    SINKN VSS  sky130_fd_pr__nfet_01v8     w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58
XLP   SINKP IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=16  l=2   ad=4.64  as=4.64  pd=32.58  ps=32.58
XLN   SINKN IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=16  l=2   ad=4.64  as=4.64  pd=32.58  ps=32.58

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

* tails, 5 uA each
XFT1  FT1   IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=8   l=2   ad=2.32  as=2.32  pd=16.58  ps=16.58
XFT2  FT2   IB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=8   l=2   ad=2.32  as=2.32  pd=16.58  ps=16.58

* differential-difference pairs, outputs against VCM
XF1   FD    OUTP  FT1   VSS  sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58
XF2   CMO   VCM   FT1   VSS  sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58
XF3   FD    OUTN  FT2   VSS  sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58
XF4   CMO   VCM   FT2   VSS  sky130_fd_pr__nfet_01v8_lvt w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58

* loads, CMO diode cascoded to match the Vds of XQP and XQN
XFL1  FD    FD    VDD   VDD  sky130_fd_pr__pfet_01v8     w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58
XFL2  CMOX  CMO   VDD   VDD  sky130_fd_pr__pfet_01v8     w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58
XFL2C CMO   PC    CMOX  VDD  sky130_fd_pr__pfet_01v8     w=4   l=0.5 ad=1.16  as=1.16  pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Load capacitance
* ----------------------------------------------------------------------------

* About 1 pF per side places both loops near 11 and 22 MHz, below the pole
* of the summing node (R1 in parallel with R2 against the pair gates).
XCLP  OUTP  VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCLN  OUTN  VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
* Feedback network
* ----------------------------------------------------------------------------

* R1 20.0 kohm, R2 210 kohm
XR1P  INP   SUMP  VSS   sky130_fd_pr__res_high_po w=0.69 l=41.35
XR1N  INN   SUMN  VSS   sky130_fd_pr__res_high_po w=0.69 l=41.35
XR2P  FBN   SUMP  VSS   sky130_fd_pr__res_high_po w=0.69 l=444.7
XR2N  FBP   SUMN  VSS   sky130_fd_pr__res_high_po w=0.69 l=444.7
.ends gain_stage
