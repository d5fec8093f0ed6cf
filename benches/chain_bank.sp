* chain_bank.sp  bank phase at 250 kHz on a copy of the gain stage and band-pass
* ----------------------------------------------------------------------------
* The copy is simulated apart from the whole-amplifier transient of the
* chain bench, which it would slow by about a third.
* ----------------------------------------------------------------------------

VAUX VAUX 0 {vdd}
VBCM BCM  0 {vdd/2}
* gain stage and band-pass with their own bias, driven at the gain-stage
* input, the half-LSB unit on as after calibration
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
CW2N  G2N 0 20f    $ estimate
CW3P  N2P 0 40f    $ estimate
CW3N  N2N 0 40f    $ estimate
RL23  IB23 0 60k   $ unused mirror outputs held near a block's diode voltage
RL24  IB24 0 60k

.control
set num_threads=1
op
let vddval = v(vdd2)
set vddv = "$&vddval"

* bank phase at 250 kHz, every code
* Loop state lives in shell variables, because every ac run opens a new plot.
set code = 0
set best = -1
set bestph = 1000
repeat 32
  let c = $code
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
  let h = (v(n2p) - v(n2n))/(v(a2p) - v(a2n))
  let hph = cph(h)*180/pi
  let hmag = mag(h)
  echo "bankphase $code $&hph $&hmag"
  let absph = abs(hph)
  if absph < $bestph
    set bestph = "$&absph"
    set best = $code
  end
  let c = $code + 1
  set code = "$&c"
end

* band-pass response at the code nearest zero phase, for its Q
let c = $best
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
ac dec 200 50k 1.25meg
let hm = mag((v(n2p) - v(n2n))/(v(a2p) - v(a2n)))
echo "sweepcode $best"
wrdata chain_bp.dat hm
echo "bank done"
.endc
.end
