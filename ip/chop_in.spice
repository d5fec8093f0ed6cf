* ----------------------------------------------------------------------------
* chop_in.spice  input select merged into the chopper
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Transmission gate with output dummies
* ----------------------------------------------------------------------------

* At mid-rail on ss, 1.62 V, -40 C the pfet is almost off and the
* nfet_01v8_lvt carries the path alone. W = 80 gives 158 ohm there with the
* body at VSS, against a 200 ohm limit.
* The dummies are half size and sit on the output side only, where they take
* back the half of the channel charge that leaves towards OUT.
.subckt chop_in_gate A OUT S SB VDD VSS
XMN   A    S    OUT  VSS  sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMP   A    SB   OUT  VDD  sky130_fd_pr__pfet_01v8     w=20 l=0.15 ad=5.8  as=5.8  pd=40.58  ps=40.58

* dummies
XDN   OUT  SB   OUT  VSS  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58  ps=80.58
XDP   OUT  S    OUT  VDD  sky130_fd_pr__pfet_01v8     w=10 l=0.15 ad=2.9  as=2.9  pd=20.58  ps=20.58
.ends chop_in_gate

* ----------------------------------------------------------------------------
* Select and chopper
* ----------------------------------------------------------------------------

.subckt chop_in INP INN CALP CALN OUTP OUTN SBD SBDB SBX SBXB SCD SCDB SCX SCXB VDD VSS

* bridge, direct
XBDP  INP   OUTP  SBD  SBDB  VDD  VSS  chop_in_gate
XBDN  INN   OUTN  SBD  SBDB  VDD  VSS  chop_in_gate

* bridge, crossed
XBXP  INN   OUTP  SBX  SBXB  VDD  VSS  chop_in_gate
XBXN  INP   OUTN  SBX  SBXB  VDD  VSS  chop_in_gate

* calibration, direct
XCDP  CALP  OUTP  SCD  SCDB  VDD  VSS  chop_in_gate
XCDN  CALN  OUTN  SCD  SCDB  VDD  VSS  chop_in_gate

* calibration, crossed
XCXP  CALN  OUTP  SCX  SCXB  VDD  VSS  chop_in_gate
XCXN  CALP  OUTN  SCX  SCXB  VDD  VSS  chop_in_gate
.ends chop_in
