* ----------------------------------------------------------------------------
* drivers.spice  switch drives from the controller outputs
* ----------------------------------------------------------------------------

* small inverter
.subckt drv_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2:1 for equal edges
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum-ish, drives one stage
.ends drv_inv

* output inverter
.subckt drv_out A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 0.5 pF of switch gates in under 1 ns
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ same load, 2:1 for equal edges
.ends drv_out

* two-input nor
.subckt drv_nor2 A B Y VDD VSS
XMPA Y A   M VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ series pair, twice the inverter width
XMPB M B   VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA Y A   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB Y B   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drv_nor2

* complementary drive: X follows A, XB is its complement
.subckt drv_pair A X XB VDD VSS
XI1 A  AB  VDD VSS drv_inv
XI2 AB X   VDD VSS drv_out
XI3 A  AI  VDD VSS drv_inv
XI4 AI A2  VDD VSS drv_inv
XI5 A2 XB  VDD VSS drv_out
.ends drv_pair

.subckt drivers PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP
+ SBD SBDB SBX SBXB SCD SCDB SCX SCXB PHD PHDB PQD PQDB HALF BT4 BT3 BT2 BT1 BT0 STB DMP VDD VSS

* phase and select inputs
XIPH  PH   PHN  VDD VSS drv_inv
XICA  CAL  CALN VDD VSS drv_inv

* input modulator selects
* The select is decoded here so that a single switch sits between any input
* and the gain stage. Bridge direct is PH and not CAL, and so on.
XNBD  PHN  CAL  BD   VDD VSS drv_nor2
XNBX  PH   CAL  BX   VDD VSS drv_nor2
XNCD  PHN  CALN CD   VDD VSS drv_nor2
XNCX  PH   CALN CX   VDD VSS drv_nor2
XPBD  BD   SBD  SBDB VDD VSS drv_pair
XPBX  BX   SBX  SBXB VDD VSS drv_pair
XPCD  CD   SCD  SCDB VDD VSS drv_pair
XPCX  CX   SCX  SCXB VDD VSS drv_pair

* demodulator phases
XPPH  PH   PHD  PHDB VDD VSS drv_pair
XPPQ  PQ   PQD  PQDB VDD VSS drv_pair

* bank code and half-LSB unit
* HALF is the complement of CAL: the half-LSB units are off during the search.
XBT4  T4   T4N  VDD VSS drv_inv
XOT4  T4N  BT4  VDD VSS drv_inv
XBT3  T3   T3N  VDD VSS drv_inv
XOT3  T3N  BT3  VDD VSS drv_inv
XBT2  T2   T2N  VDD VSS drv_inv
XOT2  T2N  BT2  VDD VSS drv_inv
XBT1  T1   T1N  VDD VSS drv_inv
XOT1  T1N  BT1  VDD VSS drv_inv
XBT0  T0   T0N  VDD VSS drv_inv
XOT0  T0N  BT0  VDD VSS drv_inv
XOHA  CAL  HALF VDD VSS drv_inv

* comparator strobe
XBST  STROBE STN VDD VSS drv_inv
XOST  STN    STB VDD VSS drv_inv

* quadrature integrator dump
XBDM  DUMP   DMN VDD VSS drv_inv
XODM  DMN    DMP VDD VSS drv_inv

.ends drivers
