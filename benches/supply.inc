* ----------------------------------------------------------------------------
* supply.inc  supplies, bias current, bridge and calibration divider
* ----------------------------------------------------------------------------
* The deck drives BP and BN against BCM with half of the bridge voltage
* each.

* supplies
VDD  VDD  0 {vdd}
VAUX VAUX 0 {vdd}
VREF VREF 0 {vref}
IREF VAUX IBIAS 10u

* bridge
* Each arm has the 500 ohm source resistance of the sensor, and the bridge
* sits at VDD/2.
VCMB BCM 0 {vdd/2}
RBP  BP  INP 500
RBN  BN  INN 500

* calibration divider
* 5 mV across the middle resistor with the pair near 0.9 V; its differential
* source resistance is close to the bridge's.
XRCA VREF CALP 0 sky130_fd_pr__res_high_po w=1.41 l=127
XRCB CALP CALN 0 sky130_fd_pr__res_high_po w=5.73 l=6.75
XRCC CALN 0    0 sky130_fd_pr__res_high_po w=1.41 l=387.5
