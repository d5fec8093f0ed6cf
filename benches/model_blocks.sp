* model_blocks.sp  frozen signal path and demodulator gain for the model
* ----------------------------------------------------------------------------
* The chopper is frozen with the bridge switches on and the half-LSB unit
* on, as after calibration, so every block sees its real neighbours and the
* small-signal responses hold in each chop phase.
* ----------------------------------------------------------------------------
.include ip/naichop.spice
.include benches/supply.inc

* bridge, 1 V differential
VBPD BP BCM dc 0 ac 0.5
VBND BN BCM dc 0 ac 0.5 180

* frozen controls
VPH  PH     0 {vdd}
VPQ  PQ     0 0
VCAL CAL    0 0
VSTB STROBE 0 0
VDMP DUMP   0 {vdd}
VT4  T4     0 0
VT3  T3     0 0
VT2  T2     0 0
VT1  T1     0 0
VT0  T0     0 0

XDUT INP INN CALP CALN OUTP OUTN IBIAS PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD 0 naichop

* in-phase demodulator and output stage alone for their gain
* Its inputs sit at node 1's operating point, copied in after the first op.
* The output stage takes the demodulator's current as in the amplifier, so
* the held transfer from node 1 to the outputs holds the filter's poles.
IREFD VAUX IBD 10u
XBSD  IBD DVCM DIB1 DIB2 DIB3 DIB4 DIB5 VDD 0 bias_full
VDTP  DTP 0 dc 1 ac 0.5
VDTN  DTN 0 dc 1 ac 0.5 180
XDMT  DTP DTN DAP DAN DAP DAN VDD 0 DVCM DIB3 DCM DCM VDD 0 demod
XOBT  DAP DAN DOP DON DOP DON VDD 0 DVCM DIB5 DOCM DOCM DONP DONN DONP DONN VDD 0 outbuf
CDAP  DAP 0 10f     $ wire from the demodulator, as in the amplifier
CDAN  DAN 0 10f
CDOP  DOP 0 1.03p   $ output pin load and wire, as at OUTP
CDON  DON 0 1.03p
RDL1  DIB1 0 60k    $ unused mirror outputs held near a block's diode voltage
RDL2  DIB2 0 60k
RDL4  DIB4 0 60k

* second demodulator with its outputs held at VDD/2 by 0 V sources, so the
* source currents are its transconductance at any frequency
VDCP  DCP 0 dc 1 ac 0.5
VDCN  DCN 0 dc 1 ac 0.5 180
IREFC VAUX IBC 10u
XBSC  IBC CVCM CIB1 CIB2 CIB3 CIB4 VDD 0 bias
XDMC  DCP DCN CLOP CLON CLOP CLON VDD 0 CVCM CIB3 CCM CCM VDD 0 demod
VCLP  CLOP 0 {vdd/2}
VCLN  CLON 0 {vdd/2}
RCL1  CIB1 0 60k
RCL2  CIB2 0 60k
RCL4  CIB4 0 60k

.control
set num_threads=1
op
let vddval = v(vdd)
set vddv = "$&vddval"
let n1cm = (v(xdut.n1p) + v(xdut.n1n))/2
alter vdtp dc = $&n1cm
alter vdtn dc = $&n1cm
alter vdcp dc = $&n1cm
alter vdcn dc = $&n1cm
echo "node1_cm = $&n1cm"

* demodulator gain and transconductance, switches held
* 10 Hz to 20 kHz in 10 Hz steps for the gain and its output pole
ac lin 2000 10 20k
let dre = real(v(dop) - v(don))
let dim = imag(v(dop) - v(don))
set wr_singlescale
set wr_vecnames
wrdata demod_gain dre dim

* the held copy's transconductance at 10 and 20 Hz and at the odd harmonics
ac lin 3 10 20
let gre = real(i(vclp) - i(vcln))
let gim = imag(i(vclp) - i(vcln))
wrdata demod_gm_low gre gim
ac lin 5 250k 2.25meg
let gre = real(i(vclp) - i(vcln))
let gim = imag(i(vclp) - i(vcln))
wrdata demod_gm gre gim

* signal path at every code, 50 kHz to 2.27 MHz in 5 kHz steps
* The grid holds 250 kHz, its odd harmonics to the ninth, and sidebands of
* each in 5 kHz steps up to 20 kHz.
set code = 0
repeat 32
  let c = $code
  let v4 = (floor(c/16))*$vddv
  let v3 = (floor(c/8) - 2*floor(c/16))*$vddv
  let v2 = (floor(c/4) - 2*floor(c/8))*$vddv
  let v1 = (floor(c/2) - 2*floor(c/4))*$vddv
  let v0 = (c - 2*floor(c/2))*$vddv
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  ac lin 445 50k 2.27meg
  let vs = v(bp) - v(bn)
  let vx = v(xdut.xgain.sump) - v(xdut.xgain.sumn)
  let vo = v(xdut.gop) - v(xdut.gon)
  let vn = v(xdut.n1p) - v(xdut.n1n)
  let vs_re = real(vs)
  let vs_im = imag(vs)
  let vx_re = real(vx)
  let vx_im = imag(vx)
  let vo_re = real(vo)
  let vo_im = imag(vo)
  let vn_re = real(vn)
  let vn_im = imag(vn)
  wrdata path_$code vs_re vs_im vx_re vx_im vo_re vo_im vn_re vn_im
  let c = $code + 1
  set code = "$&c"
end

* gain stage at 1 and 2 kHz for its DC loop gain, code 16
alter vt4 dc = $vddv
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
ac lin 3 1k 2k
let vs = v(bp) - v(bn)
let vx = v(xdut.xgain.sump) - v(xdut.xgain.sumn)
let vo = v(xdut.gop) - v(xdut.gon)
let vs_re = real(vs)
let vs_im = imag(vs)
let vx_re = real(vx)
let vx_im = imag(vx)
let vo_re = real(vo)
let vo_im = imag(vo)
wrdata loop_dc vs_re vs_im vx_re vx_im vo_re vo_im
echo "blocks done"
.endc
.end
