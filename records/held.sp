whole amplifier with the bank code held by bench sources
* ----------------------------------------------------------------------------
* held.sp  gain and offset at a held code, bank phase sweep
* ----------------------------------------------------------------------------
* The code comes from a calibration made at another temperature; the
* temperature make target writes it into the parameter below.
.param code = 16
.include ip/naichop.spice
.include benches/supply.inc

* ----------------------------------------------------------------------------
* Bridge
* ----------------------------------------------------------------------------
* -5 mV and +5 mV for 60 us each, 0 for 80 us, then 2.5 mV at 5 kHz from
* 200 us.

VBPD BP  BPS pwl(0 -2.5m 60u -2.5m 60.1u 2.5m 120u 2.5m 120.1u 0)
VBPS BPS BCM sin(0 1.25m 5k 200u)
VBND BN  BNS pwl(0 2.5m 60u 2.5m 60.1u -2.5m 120u -2.5m 120.1u 0)
VBNS BNS BCM sin(0 -1.25m 5k 200u)

* ----------------------------------------------------------------------------
* Logic held as after calibration
* ----------------------------------------------------------------------------
* Chop phases with the controller's timing, CAL low (half-LSB units on),
* quadrature integrator dumped, the code on T4..T0.

VPH  PH     0 pulse(0 {vdd} 1u 1n 1n 1.999u 4u)
VPQ  PQ     0 pulse(0 {vdd} 2u 1n 1n 1.999u 4u)
VCAL CAL    0 0
VSTB STROBE 0 0
VDMP DUMP   0 {vdd}
VT4  T4     0 {vdd*floor(code/16)}
VT3  T3     0 {vdd*(floor(code/8) - 2*floor(code/16))}
VT2  T2     0 {vdd*(floor(code/4) - 2*floor(code/8))}
VT1  T1     0 {vdd*(floor(code/2) - 2*floor(code/4))}
VT0  T0     0 {vdd*(code - 2*floor(code/2))}

XDUT INP INN CALP CALN OUTP OUTN IBIAS PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD 0 naichop

* output load
* This record reads no converter samples, so the outputs keep the plain
* 1 pF load.
CLP OUTP 0 1p
CLN OUTN 0 1p

* ----------------------------------------------------------------------------
* Bank phase sweep copy
* ----------------------------------------------------------------------------

IREF2 VAUX IB2IN 10u
XBIAS2 IB2IN VCM2 IB21 IB22 IB23 IB24 VDD2 0 bias
VDD2  VDD2 0 {vdd}
VA2P  A2P  BCM dc 0 ac 0.5
VA2N  A2N  BCM dc 0 ac 0.5 180
XG2   A2P A2N G2P G2N G2P G2N VCM2 IB21 G2CM G2CM VDD2 0 gain_stage
XB2   G2P G2N N2P N2N C4 C3 C2 C1 C0 VDD2 VCM2 IB22 B2C1 B2C1 B2C2 B2C2 VDD2 0 bandpass
VC4   C4 0 0
VC3   C3 0 0
VC2   C2 0 0
VC1   C1 0 0
VC0   C0 0 0
CW2P  G2P 0 20f    $ estimate, as in the amplifier
CW2N  G2N 0 20f
CW3P  N2P 0 40f
CW3N  N2N 0 40f
RL23  IB23 0 60k   $ unused mirror outputs held near a block's diode voltage
RL24  IB24 0 60k

.control
set num_threads=1
save time v(outp) v(outn) v(vdd2) v(a2p) v(a2n) v(n2p) v(n2n)
tran 10n 430u 0 20n
let out = v(outp) - v(outn)
meas tran out_low  avg out from=44u  to=60u
meas tran out_high avg out from=104u to=120u
meas tran out_zero avg out from=184u to=200u
let gain_dc = (out_high - out_low)/10m
let vos_uv = out_zero/gain_dc*1e6
echo "gain_dc = $&gain_dc"
echo "vos_uv = $&vos_uv"
linearize v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata held_tran.dat v(outp) v(outn)

* bank phase at 250 kHz, every code
op
let vddval = v(vdd2)
set vddv = "$&vddval"
set bank = 0
repeat 32
  let c = $bank
  let v4 = (floor(c/16))*$vddv
  let v3 = (floor(c/8) - 2*floor(c/16))*$vddv
  let v2 = (floor(c/4) - 2*floor(c/8))*$vddv
  let v1 = (floor(c/2) - 2*floor(c/4))*$vddv
  let v0 = (c - 2*floor(c/2))*$vddv
  alter vc4 dc = $&v4
  alter vc3 dc = $&v3
  alter vc2 dc = $&v2
  alter vc1 dc = $&v1
  alter vc0 dc = $&v0
  ac lin 1 250k 250k
  let hph = cph((v(n2p) - v(n2n))/(v(a2p) - v(a2n)))*180/pi
  echo "bankphase $bank $&hph"
  let c = $bank + 1
  set bank = "$&c"
end
.endc
.end
