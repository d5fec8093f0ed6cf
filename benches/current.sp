* current.sp  supply current of each block at an operating point
* ----------------------------------------------------------------------------
* The bench fills in naichop_current, the amplifier's subcircuit with every
* block fed from VDD through an ammeter of its own, and the lines that print
* the ammeters. The operating point holds the switches still, so the
* drivers' switching current is not in it.
* ----------------------------------------------------------------------------
.include benches/supply.inc

* bridge at zero
VBPD BP BCM 0
VBND BN BCM 0

* logic held as after calibration
* Chop phases low, CAL low (half-LSB units on), code 12 on T4..T0, STROBE
* and DUMP low.
VPH  PH     0 0
VPQ  PQ     0 0
VCAL CAL    0 0
VSTB STROBE 0 0
VDMP DUMP   0 0
VT4  T4     0 0
VT3  T3     0 {vdd}
VT2  T2     0 {vdd}
VT1  T1     0 0
VT0  T0     0 0

* comparator output held low
* With STROBE low both inputs of the output latch's NOR pair are low, and
* the operating point would leave the pair at its metastable midpoint with
* about 18 uA of crowbar current. The source carries only leakage while the
* latch agrees with it.
VCMP CMP    0 0

* ----------------------------------------------------------------------------
* Amplifier with its blocks metered
* ----------------------------------------------------------------------------

@SUBCIRCUIT@

@DUT@

.control
set num_threads=1
op
@PRINTS@
let current = -i(vdd)
echo "supply $&current"
let current = i(vcmp)
echo "hold $&current"
echo "current done"
.endc
.end
