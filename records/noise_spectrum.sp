* noise_spectrum.sp  input noise and path response, 10 Hz to 3 MHz
* The chopper is frozen with the bridge switches on, at the bank code
* nearest zero phase. The model folds this spectrum with the chopping
* harmonics to estimate the chopped noise at baseband.
.include ip/naichop.spice
.options sparse

* supplies
VDD  VDD  0 {vdd}
VAUX VAUX 0 {vdd}
VREF VREF 0 {vref}
IREF VAUX IBIAS 10u

* bridge
VCMB BN   0 {vdd/2}
VIN  BP   BN dc 0 ac 1
RBP  BP   INP 500
RBN  BN   INN 500
XRCA VREF CALP 0 sky130_fd_pr__res_high_po w=1.41 l=127
XRCB CALP CALN 0 sky130_fd_pr__res_high_po w=5.73 l=6.75
XRCC CALN 0    0 sky130_fd_pr__res_high_po w=1.41 l=387.5
CLP  OUTP 0 1p
CLN  OUTN 0 1p

* frozen controls: bridge switches on, half-LSB unit on
VPH  PH  0 {vdd}
VPQ  PQ  0 0
VCAL CAL 0 0
VSTB STROBE 0 0
VDMP DUMP 0 {vdd}
VT4  T4  0 0
VT3  T3  0 0
VT2  T2  0 0
VT1  T1  0 0
VT0  T0  0 0

XDUT INP INN CALP CALN OUTP OUTN IBIAS PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD 0 naichop

.control
set num_threads=1
op
let vddval = v(vdd)
set vddv = "$&vddval"

* code nearest zero phase from gain-stage input to node 1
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
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  ac lin 1 250k 250k
  let h = (v(xdut.n1p) - v(xdut.n1n))/(v(xdut.gip) - v(xdut.gin))
  let hph = cph(h)*180/pi
  echo "bankphase $code $&hph"
  let absph = abs(hph)
  if absph < $bestph
    set bestph = "$&absph"
    set best = $code
  end
  let c = $code + 1
  set code = "$&c"
end

* noise at that code
let c = $best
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
echo "noise_code = $best"
noise v(xdut.n1p,xdut.n1n) vin dec 40 10 3meg

* The integrated plot is current after noise; the spectra are the one before.
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum inoise_spectrum

* the same referred through the gain stage alone, as an amplifier without
* chopping would see it
noise v(xdut.gop,xdut.gon) vin dec 40 10 3meg
setplot previous
let inoise_stage = inoise_spectrum
wrdata noise_stage inoise_stage

* path from the bridge to node 1 on the same grid
ac dec 40 10 3meg
let h = v(xdut.n1p) - v(xdut.n1n)
let h_re = real(h)
let h_im = imag(h)
wrdata noise_path h_re h_im
echo "spectrum done"
.endc
.end
