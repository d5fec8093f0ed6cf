band-pass alone: centre frequency, Q and transconductor ratios
* ----------------------------------------------------------------------------
* bandpass.sp  band-pass at codes 0, 16 and 31
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, bias and drive
* ----------------------------------------------------------------------------

VDD  VDD  0 {vdd}
VAUX VAUX 0 {vdd}
IREF VAUX IBIAS 10u
XBIAS IBIAS VCM IB1 IB2 IB3 IB4 IB5 VDD 0 bias_full
RL1  IB1 0 60k    $ gain-stage mirror output held near its diode voltage

* input from the gain stage's output common mode, 1 V differential
VINP INP VCM dc 0 ac 0.5
VINN INN VCM dc 0 ac 0.5 180

* ----------------------------------------------------------------------------
* Band-pass and its real load
* ----------------------------------------------------------------------------

VT4  T4   0 {vdd}
VT3  T3   0 0
VT2  T2   0 0
VT1  T1   0 0
VT0  T0   0 0
VHF  HALF 0 {vdd}
XDUT INP INN N1P N1N T4 T3 T2 T1 T0 HALF VCM IB2 C1 C1 C2 C2 VDD 0 bandpass

* both demodulators and the output stage, chop phases held, with the top
* level's wire estimate
VPH  PH  0 {vdd}
VPHB PHB 0 0
XDMI N1P N1N DIP DIN DIP DIN PH PHB VCM IB3 DCI DCI VDD 0 demod
XOUT DIP DIN OUTP OUTN OUTP OUTN PH PHB VCM IB5 OCM OCM ONP ONN ONP ONN VDD 0 outbuf
XDMQ N1P N1N QP QN PH PHB PH VCM IB4 DCQ DCQ VDD 0 demod_q
CWN1P N1P 0 40f   $ estimate, as in the amplifier
CWN1N N1N 0 40f
CLP  OUTP 0 1p
CLN  OUTN 0 1p

.control
set num_threads=1
op
let vddval = v(vdd)
set vddv = "$&vddval"

* code 16, half-LSB unit on, as after calibration
ac dec 400 50k 1.25meg
let h = v(n1p) - v(n1n)
let hm = mag(h)
let hph = 180/pi*cph(h)
meas ac peak_gain max hm
let level = peak_gain/sqrt(2)
meas ac f_low when hm=level rise=1
meas ac f_high when hm=level fall=1
meas ac f0 when hph=0
let f0_code16_khz = f0/1e3
let bp_q = f0/(f_high - f_low)
echo "f0_code16_khz = $&f0_code16_khz"
echo "bp_q = $&bp_q"
echo "peak_gain = $&peak_gain"

* Gm times the degeneration resistance, read as the share of each
* transconductor's input that appears across its source resistors
let share_in = mag((v(xdut.sip) - v(xdut.sin))/(v(inp) - v(inn)))
let share_12 = mag((v(xdut.xg12.sp) - v(xdut.xg12.sn))/(v(n1p) - v(n1n)))
let share_21 = mag((v(xdut.xg21.sp) - v(xdut.xg21.sn))/(v(xdut.n2p) - v(xdut.n2n)))
meas ac ratio_in find share_in at=250k
meas ac ratio_12 find share_12 at=250k
meas ac ratio_21 find share_21 at=250k
echo "gmr_in = $&ratio_in"
echo "gmr_12 = $&ratio_12"
echo "gmr_21 = $&ratio_21"

* bank ends, half-LSB unit on
alter vt4 dc = 0
ac dec 400 50k 1.25meg
let hph = 180/pi*cph(v(n1p) - v(n1n))
meas ac f0_low_code when hph=0
let f0_code0_khz = f0_low_code/1e3
echo "f0_code0_khz = $&f0_code0_khz"

alter vt4 dc = $vddv
alter vt3 dc = $vddv
alter vt2 dc = $vddv
alter vt1 dc = $vddv
alter vt0 dc = $vddv
ac dec 400 50k 1.25meg
let hph = 180/pi*cph(v(n1p) - v(n1n))
meas ac f0_high_code when hph=0
let f0_code31_khz = f0_high_code/1e3
echo "f0_code31_khz = $&f0_code31_khz"
.endc
.end
