* demod.sp  in-phase path and output stage, offsets and gain under mismatch

* The demodulator is driven here by bench sources, not by the band-pass: a
* block bench. Node 1 sees only the demodulator's gates (current-mode
* input), so the source impedance of node 1 does not enter its offset.

* supplies and bias, IBIAS of 10 uA as in the other benches
VDD  VDD  0 {vdd}
VAUX VAUX 0 {vdd}
IREF VAUX IBIAS 10u
XBIAS IBIAS VCM IB1 IB2 IB3 IB4 IB5 VDD 0 bias_full

* node 1 held at 0.57 VDD with no signal, so all that reaches OUTP/OUTN is
* the path's own offset. In the startup runs node 1 sits at 0.54 to 0.60
* VDD over the CI corners.
EN1  N1 0 VDD 0 0.57

* chop phase through the product's drivers, 2 ns edges from the source;
* the other logic inputs are held low
VPH  PH 0 pulse(0 {vdd} 1u 2n 2n 1.998u 4u)
XDRV PH 0 0 0 0 0 0 0 0 0
+    SBD SBDB SBX SBXB SCD SCDB SCX SCXB PHD PHDB PQD PQDB HALF BT4 BT3 BT2 BT1 BT0 STB DMP VDD 0 drivers

* ----------------------------------------------------------------------------
* In-phase path as in the amplifier
* ----------------------------------------------------------------------------

XDUT N1 N1 DIP DIN DIP DIN PHD PHDB VCM IB3 DCI DCI VDD 0 demod
XOUT DIP DIN OUTP OUTN OUTP OUTN PHD PHDB VCM IB5 OCM OCM ONP ONN ONP ONN VDD 0 outbuf
* the top level's wire estimates and the 1 pF output load
CWDP DIP  0 10f
CWDN DIN  0 10f
CWOP OUTP 0 30f
CWON OUTN 0 30f
CLP  OUTP 0 1p
CLN  OUTN 0 1p

* ----------------------------------------------------------------------------
* Output stage alone, inputs open
* ----------------------------------------------------------------------------

IREFB VAUX IBIASB 10u
XBIASB IBIASB VCMB JB1 JB2 JB3 JB4 JB5 VDD 0 bias_full
RJB1 JB1 0 60k    $ unused mirror outputs held near a block's diode voltage
RJB2 JB2 0 60k
RJB3 JB3 0 60k
RJB4 JB4 0 60k
XOUTB BIP BIN BOP BON BOP BON PHD PHDB VCMB JB5 BCM BCM BNP BNN BNP BNN VDD 0 outbuf
CWBP BOP 0 30f
CWBN BON 0 30f
CLBP BOP 0 1p
CLBN BON 0 1p

* ----------------------------------------------------------------------------
* In-phase path at full scale
* ----------------------------------------------------------------------------
* A third copy with its own bias reads node 1 at full scale, 0.2 V peak
* across the pair at 250 kHz around 0.57 VDD, in phase with PH, as in the
* outbuf bench. Its gain is the mean differential output over the node-1
* peak, so it carries the mismatch of everything after node 1.

EN1G  N1G  0 VDD 0 0.57
VS1GP N1GP N1G sin(0 0.1 250k 1u)
VS1GN N1G N1GN sin(0 0.1 250k 1u)
IREFG VAUX IBIASG 10u
XBIASG IBIASG VCMG KB1 KB2 KB3 KB4 KB5 VDD 0 bias_full
XDUTG N1GP N1GN GDP GDN GDP GDN PHD PHDB VCMG KB3 GCI GCI VDD 0 demod
XOUTG GDP GDN GOP GON GOP GON PHD PHDB VCMG KB5 GCM GCM GNP GNN GNP GNN VDD 0 outbuf
CWGDP GDP 0 10f
CWGDN GDN 0 10f
CWGOP GOP 0 30f
CWGON GON 0 30f
CLGP  GOP 0 1p
CLGN  GON 0 1p

.control
set num_threads=1
save time v(outp) v(outn) v(bop) v(bon) v(gop) v(gon) v(vdd)
tran 10n 200u 0 20n
let vd = v(outp) - v(outn)
let vb = v(bop) - v(bon)
let vg = v(gop) - v(gon)
let vgcm = (v(gop) + v(gon) - v(vdd))/2
* whole chop periods: 4 us each, so 16 us is four of them. drift_out_mv
* shows how far the output still moves 40 us before the end. The operating
* point holds the chop phase still, so the path starts from its unchopped
* offset, up to 0.15 V at slow_cold, and the output filter takes about
* 150 us to bring that under 20 uV.
meas tran vos_early avg vd from=144u to=160u
meas tran vos_late  avg vd from=184u to=200u
meas tran vosb_early avg vb from=144u to=160u
meas tran vosb_late  avg vb from=184u to=200u
let vos_out_mv = 1000*vos_late
let drift_out_mv = 1000*(vos_late - vos_early)
let outbuf_vos_mv = 1000*vosb_late
let outbuf_drift_mv = 1000*(vosb_late - vosb_early)
print vos_out_mv drift_out_mv outbuf_vos_mv outbuf_drift_mv

* full-scale gain over the node-1 peak, same windows
meas tran vg_early avg vg from=144u to=160u
meas tran vg_late  avg vg from=184u to=200u
meas tran vgcm_late avg vgcm from=184u to=200u
let gain_path = vg_late/0.2
let gain_drift_pct = 100*(vg_late/vg_early - 1)
let ocm_path_mv = 1000*vgcm_late
print gain_path gain_drift_pct ocm_path_mv
.endc
.end
