* ----------------------------------------------------------------------------
* converter.inc  converter input branch as the output load
* ----------------------------------------------------------------------------
* Expects CLK from the clock driver and CONVEN, high while the converter
* runs. Samples OUTP and OUTN onto 1 pF a side while CLK is high and resets
* both caps to the converter's mid-rail while CLK is low; while CONVEN is low
* the caps stay reset. SP and SN hold the sampled values, SAMPLE is the
* sampling drive.

.subckt conv_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2:1 for equal edges
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives four switch gates in under 1 ns
.ends conv_inv

.subckt conv_nor2 A B Y VDD VSS
XMPA Y A M   VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ series pair, twice the inverter width
XMPB M B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends conv_nor2

* transmission gate, on while G is high
* Both devices are low-threshold: at ss, 1.62 V, -40 C a pfet_01v8 gate
* leaves megohms at mid-rail. This pair stays under 5.1 kohm from 0.45 to
* 1.2 V there, 5 ns on the 1 pF.
.subckt conv_tg A B G GB VDD VSS
XMN A G  B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends conv_tg

.subckt sampler OUTP OUTN SP SN SAMPLE CLK EN VMID VDD VSS

* clock gated by the enable
XIEN EN    ENB   VDD VSS conv_inv
XICK CLK   CLKB  VDD VSS conv_inv
XNG  CLKB  ENB   CLKG  VDD VSS conv_nor2

* gate drives
* The reset gates take the sampling drives swapped. The two phases cross
* within one inverter delay, where both gates pass a few femtocoulombs; a
* non-overlap generator would double the devices that every bench
* simulates at each clock edge.
XBS1 CLKG  SAMPB  VDD VSS conv_inv
XBS2 SAMPB SAMPLE VDD VSS conv_inv

* switches and sampling caps
XSWP OUTP SP   SAMPLE SAMPB  VDD VSS conv_tg
XSWN OUTN SN   SAMPLE SAMPB  VDD VSS conv_tg
XRSP SP   VMID SAMPB  SAMPLE VDD VSS conv_tg
XRSN SN   VMID SAMPB  SAMPLE VDD VSS conv_tg
XCSP SP   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF with the kit's 0.15 um edge
XCSN SN   VSS  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ as XCSP

.ends sampler

* converter supply and mid-rail
* The converter has a supply of its own, so the IP's supply current leaves
* out the sampler's drivers.
VCNV VCONV 0 {vdd}
EMID VMIDS 0 VCONV 0 0.5
RMID VMIDS VMID 100
XCONV OUTP OUTN SP SN SAMPLE CLK CONVEN VMID VCONV 0 sampler
