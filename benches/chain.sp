* chain.sp  whole amplifier: calibration, full scale, 5 kHz, bank phase sweep
.include ip/naichop.spice
.include benches/supply.inc
.include benches/controller.inc

* bridge waveform
* -5 mV through calibration and its read window, +5 mV from 240 us, then
* 2.5 mV at 5 kHz from 300 us. The bridge is held opposite to the
* calibration voltage so that a select stuck on the bridge drives the search
* the wrong way.
VBPD BP  BPS pwl(0 -2.5m 240u -2.5m 240.1u 2.5m 300u 2.5m 300.1u 0)
VBPS BPS BCM sin(0 1.25m 5k 300.1u)
VBND BN  BNS pwl(0 2.5m 240u 2.5m 240.1u -2.5m 300u -2.5m 300.1u 0)
VBNS BNS BCM sin(0 -1.25m 5k 300.1u)

* controls
VCLK CLKSRC 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
VRST RST_N  0 pwl(0 0 2u 0 2.01u {vdd})
VEN  CAL_EN 0 {vdd}

* amplifier
XDUT INP INN CALP CALN OUTP OUTN IBIAS PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD 0 naichop

* bank phase sweep copy
* A second gain stage and band-pass, with their own bias, driven at the gain
* stage input; the half-LSB unit is on as after calibration.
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
save time v(vdd) v(rst_n) v(outp) v(outn) v(xdut.qp) v(xdut.qn) v(xdut.n1p) v(xdut.n1n) v(pq) v(dump) v(strobe) v(done) v(cal) v(t4) v(t3) v(t2) v(t1) v(t0) i(vdd) v(a2p) v(a2n) v(n2p) v(n2n)
tran 10n 530u 0 20n

let vddval = mean(v(vdd))
set vddv = "$&vddval"

* supply current, whole chop periods after calibration
meas tran idd_avg avg i(vdd) from=224u to=240u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"

* waveforms for the post script
linearize v(rst_n) v(outp) v(outn) v(xdut.qp) v(xdut.qn) v(xdut.n1p) v(xdut.n1n) v(pq) v(dump) v(strobe) v(done) v(cal) v(t4) v(t3) v(t2) v(t1) v(t0)
set wr_singlescale
set wr_vecnames
wrdata chain_tran.dat v(rst_n) v(outp) v(outn) v(xdut.qp) v(xdut.qn) v(xdut.n1p) v(xdut.n1n) v(pq) v(dump) v(strobe) v(done) v(cal) v(t4) v(t3) v(t2) v(t1) v(t0)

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
.endc
.end
