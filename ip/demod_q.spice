* ----------------------------------------------------------------------------
* demod_q.spice  quadrature demodulator with integrate-and-dump output
* ----------------------------------------------------------------------------

.subckt demod_q INP INN OUTP OUTN PH PHB DUMP VCM IB CMO CMI VDD VSS

XDM   INP INN OUTP OUTN CT CT PH PHB VCM IB CMO CMI VDD VSS demod

* Load and integrator
* The load is four times the in-phase path's feedback resistor, so the leak
* time constant (about 32 us) is four times the integration window. The
* 41.5 um floating MIM plus the tap caps and the grounded caps make about
* 9.4 pF a side. Both common-mode sense gates take the tap.
XRL1  OUTP CT   VSS sky130_fd_pr__res_high_po w=0.35 l=3260
XRL2  CT   OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=3260
XCF   OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=41.5 l=41.5

* These small grounded caps set the common-mode loop bandwidth.
XCG1  OUTP VSS  sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCG2  OUTN VSS  sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Dump switch, on while DUMP is high. An nfet_01v8_lvt alone, because the
* pfet is off at mid-rail at ss, 1.62 V, -40 C. W 8 keeps its resistance near
* 3 kohm there, so the current it carries leaves under 0.05 LSB across the
* outputs when the window opens.
XSW   OUTP DUMP OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Tap compensation. The 3.3 mm load resistors put about 0.45 pF on the
* common-mode sense tap; 2 pF from each output to the tap cancels that pole.
XCTP  OUTP CT   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCTN  OUTN CT   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends demod_q
