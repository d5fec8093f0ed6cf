* ----------------------------------------------------------------------------
* comparator.spice  StrongARM latch with set-reset output latch
* ----------------------------------------------------------------------------

.subckt comparator INP INN STROBE OUT OUTB VDD VSS

* ----------------------------------------------------------------------------
* StrongARM stage
* ----------------------------------------------------------------------------
* A weak tail keeps the input pair in weak inversion while x1/x2 discharge,
* which divides the latch mismatch by a larger gain. Input pair sized for
* 2.7 mV sigma offset.
XM0   tail STROBE VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM1   x1   INP    tail VSS sky130_fd_pr__nfet_01v8_lvt w=12   l=1.5  ad=3.48   as=3.48   pd=24.58 ps=24.58
XM2   x2   INN    tail VSS sky130_fd_pr__nfet_01v8_lvt w=12   l=1.5  ad=3.48   as=3.48   pd=24.58 ps=24.58

* cross-coupled pair
XM3   q1   q2     x1   VSS sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XM4   q2   q1     x2   VSS sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XM5   q1   q2     VDD  VDD sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XM6   q2   q1     VDD  VDD sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58

* precharge
XM7   q1   STROBE VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM8   q2   STROBE VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM9   x1   STROBE VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM10  x2   STROBE VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* Buffer q1/q2 before the latch. Driving the NOR/NAND inputs directly loads
* q1 and q2 by an amount that depends on the held state, which made a 1 mV
* input lose to the previous decision.
XI1P  r1   q1     VDD  VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XI1N  r1   q1     VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XI2P  r2   q2     VDD  VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XI2N  r2   q2     VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* OUT = nor(r2, OUTB), OUTB = nor(r1, OUT)
XN1P  s3   r2     VDD  VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XN2P  OUT  OUTB   s3   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XN1N  OUT  r2     VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XN2N  OUT  OUTB   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XN3P  s4   r1     VDD  VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XN4P  OUTB OUT    s4   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XN3N  OUTB r1     VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XN4N  OUTB OUT    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends comparator
