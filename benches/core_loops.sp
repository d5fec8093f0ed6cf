gain stage loops with its source and band-pass load
* ----------------------------------------------------------------------------
* core_loops.sp  gain stage differential and common-mode loop gains
* ----------------------------------------------------------------------------
* Each loop is broken at the pins that the top level ties together, with a
* 0 V source and a 0 A source in the break, so the operating point is that of
* the closed loop. Middlebrook's double injection gives the loop gain.
.include ip/bias.spice
.include ip/bandpass.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

VDD  VDD  0 {vdd}
VAUX VAUX 0 {vdd}
IREF VAUX IBIAS 10u
XBIAS IBIAS VCM IB1 IB2 IB3 IB4 VDD 0 bias
RL3  IB3 0 60k    $ demodulator mirror outputs held near a block's diode voltage
RL4  IB4 0 60k

* ----------------------------------------------------------------------------
* Source: bridge arms through the modulator, bridge switches on
* ----------------------------------------------------------------------------

VBR  BR   0 {vdd/2}
RBP  BR   INP 500
RBN  BR   INN 500
VON  SON  0 {vdd}
VOFF SOFF 0 0
XCHOP INP INN BR BR GIP GIN SON SOFF SOFF SON SOFF SON SOFF SON VDD 0 chop_in
CWGIP GIP 0 20f    $ estimate, modulator to gain stage
CWGIN GIN 0 20f

* ----------------------------------------------------------------------------
* Gain stage, both loops broken
* ----------------------------------------------------------------------------

XDUT GIP GIN OUTP OUTN FBP FBN VCM IB1 CMO CMI VDD 0 gain_stage
VDP  FBP OUTP dc 0 ac 0
VDN  FBN OUTN dc 0 ac 0
IDP  0 OUTP dc 0 ac 0
IDN  0 OUTN dc 0 ac 0
VCB  CMI CMO dc 0 ac 0
ICB  0 CMO dc 0 ac 0

* ----------------------------------------------------------------------------
* Load: the band-pass at mid code, wire estimate
* ----------------------------------------------------------------------------

CWGOP OUTP 0 20f   $ estimate, gain stage to band-pass
CWGON OUTN 0 20f
VT4  T4   0 {vdd}
VLO  TLO  0 0
XBP  OUTP OUTN N1P N1N T4 TLO TLO TLO TLO T4 VCM IB2 C1 C1 C2 C2 VDD 0 bandpass

.control
set num_threads=1
op

* differential loop
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = -0.5
ac dec 20 100 10g
set pv = $curplot
let tv = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @idp[acmag] = 0.5
alter @idn[acmag] = -0.5
ac dec 20 100 10g
alter @idp[acmag] = 0
alter @idn[acmag] = 0
let ib = -(i(vdp) - i(vdn))
let ti = (1 - ib)/ib
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=last
meas ac phc find tph at=fc
let pm_dm_deg = 180 + phc
let t0_dm = tmag[0]
echo "pm_dm_deg = $&pm_dm_deg"
echo "t0_dm = $&t0_dm"

* common-mode loop
alter @vcb[acmag] = 1
ac dec 20 100 10g
set pv = $curplot
let tv = -v(cmo)/v(cmi)
alter @vcb[acmag] = 0
alter @icb[acmag] = 1
ac dec 20 100 10g
alter @icb[acmag] = 0
let ib = -i(vcb)
let ti = (1 - ib)/ib
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=last
meas ac phc find tph at=fc
let pm_cm_deg = 180 + phc
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
