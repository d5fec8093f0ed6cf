* ----------------------------------------------------------------------------
* current_small.spice  small top level for the current bench's tests
* ----------------------------------------------------------------------------

.subckt inner A B VDD VSS
R1 A B 1k
.ends inner

.subckt small IN OUT VDD VSS
* first stage
XA IN MID VDD VSS amp gain = 2
* second stage
XB MID OUT
+  VDD VSS amp
CL OUT VSS 1p    $ load
.ends small
