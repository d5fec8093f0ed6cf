* ============================================================================
* bandpass.spice  gm-C biquad band-pass with 5-bit tuning bank
* ============================================================================

* ----------------------------------------------------------------------------
* Degenerated transconductor (gm_12, gm_21)
* ----------------------------------------------------------------------------
* Gm = 36 uS per side at typical: 0.77 of 1/R, the rest is body effect and
* 1/gm, which together move by about 1 % over the corners. Each source has its
* own resistor to VSS because a current-source tail would add more noise than
* the whole resistor network. The common-mode transconductance this leaves is
* held by the common-mode loops.

.subckt bandpass_gm INP INN OUTP OUTN VSS

* pair, weak inversion, gm*R about 7.7 at 15 uA
XM1 OUTP INP SP VSS sky130_fd_pr__nfet_01v8_lvt w=72 l=0.5 ad=20.88 as=20.88 pd=144.6 ps=144.6
XM2 OUTN INN SN VSS sky130_fd_pr__nfet_01v8_lvt w=72 l=0.5 ad=20.88 as=20.88 pd=144.6 ps=144.6

* source resistors 32.8 kohm, bridge 123 kohm
XR1 SP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=141.00
XR2 SN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=141.00
XR3 SP SN  VSS sky130_fd_pr__res_high_po w=1.41 l=532.05

.ends bandpass_gm

* ----------------------------------------------------------------------------
* Integrating capacitors and bank (one integrator, both sides)
* ----------------------------------------------------------------------------
* Mid value 25.05 pF per side, LSB 0.566 pF (2.26 %), half unit 0.283 pF.
* The fixed part is 0.65 of mid less 0.5 pF, which the node already carries
* in junctions, gates and resistor parasitics.
* Switch widths keep Ron*C near 1 ns at slow_cold, so the switched caps add
* under 1 % to the damping at 250 kHz.

.subckt bandpass_bank NP NN T4 T3 T2 T1 T0 HALF VSS

* fixed part
XCFP NP VSS sky130_fd_pr__cap_mim_m3_1 w=88.68 l=88.68
XCFN NN VSS sky130_fd_pr__cap_mim_m3_1 w=88.68 l=88.68

* 16 LSB
XC4P  NP  B4P sky130_fd_pr__cap_mim_m3_1 w=67.15 l=67.15
XC4N  NN  B4N sky130_fd_pr__cap_mim_m3_1 w=67.15 l=67.15
XMS4P B4P T4  VSS VSS sky130_fd_pr__nfet_01v8 w=6.4  l=0.15 ad=1.856  as=1.856  pd=13.38 ps=13.38
XMS4N B4N T4  VSS VSS sky130_fd_pr__nfet_01v8 w=6.4  l=0.15 ad=1.856  as=1.856  pd=13.38 ps=13.38

* 8 LSB
XC3P  NP  B3P sky130_fd_pr__cap_mim_m3_1 w=47.44 l=47.44
XC3N  NN  B3N sky130_fd_pr__cap_mim_m3_1 w=47.44 l=47.44
XMS3P B3P T3  VSS VSS sky130_fd_pr__nfet_01v8 w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98
XMS3N B3N T3  VSS VSS sky130_fd_pr__nfet_01v8 w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98

* 4 LSB
XC2P  NP  B2P sky130_fd_pr__cap_mim_m3_1 w=33.50 l=33.50
XC2N  NN  B2N sky130_fd_pr__cap_mim_m3_1 w=33.50 l=33.50
XMS2P B2P T2  VSS VSS sky130_fd_pr__nfet_01v8 w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78
XMS2N B2N T2  VSS VSS sky130_fd_pr__nfet_01v8 w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78  ps=3.78

* 2 LSB
XC1P  NP  B1P sky130_fd_pr__cap_mim_m3_1 w=23.64 l=23.64
XC1N  NN  B1N sky130_fd_pr__cap_mim_m3_1 w=23.64 l=23.64
XMS1P B1P T1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18  ps=2.18
XMS1N B1N T1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232  as=0.232  pd=2.18  ps=2.18

* 1 LSB
XC0P  NP  B0P sky130_fd_pr__cap_mim_m3_1 w=16.67 l=16.67
XC0N  NN  B0N sky130_fd_pr__cap_mim_m3_1 w=16.67 l=16.67
XMS0P B0P T0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMS0N B0N T0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* half LSB
XChP  NP  BhP  sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XChN  NN  BhN  sky130_fd_pr__cap_mim_m3_1 w=11.75 l=11.75
XMShP BhP HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMShN BhN HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends bandpass_bank

* ----------------------------------------------------------------------------
* Band-pass
* ----------------------------------------------------------------------------
* Node 1 (OUTP/OUTN) is the band-pass output, node 2 (N2P/N2N) the low-pass.
* VCM is not used. Both common modes follow REF = 0.57 VDD from the block's
* own divider, which puts node 1 near 1.0 V at every corner.

.subckt bandpass INP INN OUTP OUTN T4 T3 T2 T1 T0 HALF VCM IB C1O C1I C2O C2I VDD VSS

* ---- input transconductor gm_in ---------------------------------------------
* About 24 uS per side (0.65 gm), which puts node 1 at ±0.11 V a side at full
* scale. At twice that swing the resonator's transconductors and drain
* conductances compressed the gain by 0.6 % at full scale. Gates sit at VCM,
* which leaves too little room for a tail source at slow_cold, so each side
* has only its 33.2 kohm resistor to VSS. gm*R is about 8.9 at 11 uA.
XMI1 OUTN INP SIP VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
XMI2 OUTP INN SIN VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
XRI1 SIP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=141.52
XRI2 SIN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=141.52

* ---- integrators --------------------------------------------------------------
XG12 OUTP OUTN N2N N2P VSS bandpass_gm
XG21 N2P  N2N  OUTP OUTN VSS bandpass_gm
XB1  OUTP OUTN T4 T3 T2 T1 T0 HALF VSS bandpass_bank
XB2  N2P  N2N  T4 T3 T2 T1 T0 HALF VSS bandpass_bank

* ---- loads ----------------------------------------------------------------------
* Node 1 loads carry 26 uA a side and node 2 loads 15 uA. They run at gm/Id
* near 8 with L = 2 because their noise is the largest share of the total.
XML1P OUTP C1I VDD VDD sky130_fd_pr__pfet_01v8 w=25.3 l=2 ad=7.337 as=7.337 pd=51.18 ps=51.18
XML1N OUTN C1I VDD VDD sky130_fd_pr__pfet_01v8 w=25.3 l=2 ad=7.337 as=7.337 pd=51.18 ps=51.18
XML2P N2P  C2I VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=2 ad=8.12  as=8.12  pd=56.58 ps=56.58
XML2N N2N  C2I VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=2 ad=8.12  as=8.12  pd=56.58 ps=56.58

* ---- damping and common-mode sense ------------------------------------------
* The damping gm_q is a resistor across node 1 (2 x 297 kohm) and its centre
* tap is the common-mode sense. Node 2 needs a sense too, and its 2 x 600 kohm
* adds about a fifth of the damping and a low-pass leak near 0.08 at DC.
* Q = 5 counts these, the load and drain conductances and the switches.
XRD1P OUTP S1   VSS sky130_fd_pr__res_high_po w=0.69 l=628.0
XRD1N S1   OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=628.0
XRD2P N2P  S2   VSS sky130_fd_pr__res_high_po w=0.35 l=643.33
XRD2N S2   N2N  VSS sky130_fd_pr__res_high_po w=0.35 l=643.33

* ---- reference, 0.57 VDD, 1.5 uA -------------------------------------------
XRR1 VDD REF VSS sky130_fd_pr__res_high_po w=0.69 l=1092.81
XRR2 REF VSS VSS sky130_fd_pr__res_high_po w=0.69 l=1448.97

* ---- bias -----------------------------------------------------------------------
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- common-mode feedback, node 1 -------------------------------------------
* The load gates sit near 0.3 V at slow_cold (pfet_01v8 needs about 1.35 V
* of Vsg), below where an nfet pair can drive them. A fixed sink sets the
* diode current at C1O and the pair trims it by injecting through a short
* pfet mirror. The sink and the pair tail are sized so that the trim spans
* the load current from slow_cold to fast_hot with margin, which also keeps
* node 1 from latching low while node 2 sits high.
XMC11 XC1 S1  TC1 VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=1   ad=1.16  as=1.16  pd=8.58 ps=8.58
XMC12 VDD REF TC1 VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=1   ad=1.16  as=1.16  pd=8.58 ps=8.58
XMC13 TC1 IB  VSS VSS sky130_fd_pr__nfet_01v8     w=3.4 l=2   ad=0.986 as=0.986 pd=7.38 ps=7.38
XMC14 XC1 XC1 VDD VDD sky130_fd_pr__pfet_01v8     w=4   l=0.5 ad=1.16  as=1.16  pd=8.58 ps=8.58
XMC15 C1O XC1 VDD VDD sky130_fd_pr__pfet_01v8     w=4   l=0.5 ad=1.16  as=1.16  pd=8.58 ps=8.58
XMC16 C1O C1O VDD VDD sky130_fd_pr__pfet_01v8     w=2   l=2   ad=0.58  as=0.58  pd=4.58 ps=4.58
XMC17 C1O IB  VSS VSS sky130_fd_pr__nfet_01v8     w=4.6 l=2   ad=1.334 as=1.334 pd=9.78 ps=9.78

* ---- common-mode feedback, node 2 -------------------------------------------
XMC21 XC2 S2  TC2 VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=1   ad=1.16  as=1.16  pd=8.58 ps=8.58
XMC22 VDD REF TC2 VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=1   ad=1.16  as=1.16  pd=8.58 ps=8.58
XMC23 TC2 IB  VSS VSS sky130_fd_pr__nfet_01v8     w=3.4 l=2   ad=0.986 as=0.986 pd=7.38 ps=7.38
XMC24 XC2 XC2 VDD VDD sky130_fd_pr__pfet_01v8     w=2   l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMC25 C2O XC2 VDD VDD sky130_fd_pr__pfet_01v8     w=2   l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMC26 C2O C2O VDD VDD sky130_fd_pr__pfet_01v8     w=2   l=2   ad=0.58  as=0.58  pd=4.58 ps=4.58
XMC27 C2O IB  VSS VSS sky130_fd_pr__nfet_01v8     w=3   l=2   ad=0.87  as=0.87  pd=6.58 ps=6.58

.ends bandpass
