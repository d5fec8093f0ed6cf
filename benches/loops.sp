* loops.sp  loop gains of the gain stage, filter cells and output stage
* Each loop is broken at the pins that the top level ties together, with a
* 0 V source and a 0 A source in the break, so the operating point is that of
* the closed loop. Middlebrook's double injection gives the loop gain.

* ----------------------------------------------------------------------------
* Gain stage, both loops broken
* ----------------------------------------------------------------------------

VGSDD  GSVDD 0 {vdd}
VGSCM  GSVCM 0 {vdd/2}
IGSIB  GSVDD GSIB 10u
VGSIN  GSSRC 0 {vdd/2}
RGSP   GSSRC GSINP 500
RGSN   GSSRC GSINN 500
XGS    GSINP GSINN GSOUTP GSOUTN GSFBP GSFBN GSVCM GSIB GSCMO GSCMI GSVDD 0 gain_stage
* load: the band-pass at mid code and the wire to it
CGSP   GSOUTP 0 20f     $ estimate, as in the amplifier
CGSN   GSOUTN 0 20f
IGSIB2 GSVDD GSIB2 10u
VGST4  GST4 0 {vdd}
VGSLO  GSLO 0 0
XGSBP  GSOUTP GSOUTN GSN1P GSN1N GST4 GSLO GSLO GSLO GSLO GST4 GSVCM GSIB2 GSC1 GSC1 GSC2 GSC2 GSVDD 0 bandpass
VGSDP  GSFBP GSOUTP dc 0 ac 0
VGSDN  GSFBN GSOUTN dc 0 ac 0
IGSDP  0 GSOUTP dc 0 ac 0
IGSDN  0 GSOUTN dc 0 ac 0
VGSC   GSCMI GSCMO dc 0 ac 0
IGSC   0 GSCMO dc 0 ac 0

* ----------------------------------------------------------------------------
* Band-pass common-mode loops, at code 0 (least capacitance)
* ----------------------------------------------------------------------------

VBPDD  BPVDD 0 {vdd}
VBPCM  BPVCM 0 {vdd/2}
IBPIB  BPVDD BPIB 10u
VBPIP  BPINP 0 {vdd/2}
VBPIN  BPINN 0 {vdd/2}
VBPHI  BPHI 0 {vdd}
XBP    BPINP BPINN BPOUTP BPOUTN 0 0 0 0 0 BPHI BPVCM BPIB BPC1O BPC1I BPC2O BPC2I BPVDD 0 bandpass
* load: both demodulators and the wire to them
CBPP   BPOUTP 0 40f     $ estimate, as in the amplifier
CBPN   BPOUTN 0 40f
IBPIB3 BPVDD BPIB3 10u
IBPIB4 BPVDD BPIB4 10u
IBPIB5 BPVDD BPIB5 2u
XBPDI  BPOUTP BPOUTN BPDA BPDB BPDA BPDB BPHI 0 BPVCM BPIB3 BPDCI BPDCI BPVDD 0 demod
XBPOB  BPDA BPDB BPIP BPIN BPIP BPIN BPHI 0 BPVCM BPIB5 BPOCM BPOCM BPNP BPNN BPNP BPNN BPVDD 0 outbuf
XBPDQ  BPOUTP BPOUTN BPQP BPQN BPHI 0 BPHI BPVCM BPIB4 BPDCQ BPDCQ BPVDD 0 demod_q
CBPIP  BPIP 0 1p
CBPIN  BPIN 0 1p
VBPJ1  BPC1I BPC1O dc 0 ac 0
IBPJ1  0 BPC1I dc 0 ac 0
VBPJ2  BPC2I BPC2O dc 0 ac 0
IBPJ2  0 BPC2I dc 0 ac 0

* ----------------------------------------------------------------------------
* In-phase demodulator and output stage
* ----------------------------------------------------------------------------
* The demodulator's common-mode loop closes through the feedback resistors
* and the output stage. The load is the converter's sampler in its sampling
* phase: its switch on and 1 pF, the same devices as benches/converter.inc.

VDMDD  DMVDD 0 {vdd}
VDMCM  DMVCM 0 {vdd/2}
IDMIB  DMVDD DMIB 10u
IDMIB5 DMVDD DMIB5 2u
VDMIP  DMINP 0 1.0
VDMIN  DMINN 0 1.0
VDMPH  DMPH 0 {vdd}
VDMPB  DMPHB 0 0
XDM    DMINP DMINN DMA DMB DMA DMB DMPH DMPHB DMVCM DMIB DMCMO DMCMI DMVDD 0 demod
XDMO   DMA DMB DMOUTP DMOUTN DMFBP DMFBN DMPH DMPHB DMVCM DMIB5 OBCMO OBCMI OBNP OBNN OBTP OBTN DMVDD 0 outbuf
CDMP   DMOUTP 0 30f     $ wire to the pad ring
CDMN   DMOUTN 0 30f
XSNP   DMOUTP DMVDD DMSP 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPP   DMOUTP 0 DMSP DMVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNN   DMOUTN DMVDD DMSN 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPN   DMOUTN 0 DMSN DMVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCSP   DMSP 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCSN   DMSN 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* loop breaks: demodulator common mode, output stage differential, common
* mode and nulling
VDMJ   DMCMI DMCMO dc 0 ac 0
IDMJ   0 DMCMO dc 0 ac 0
VOBDP  DMFBP DMOUTP dc 0 ac 0
VOBDN  DMFBN DMOUTN dc 0 ac 0
IOBDP  0 DMOUTP dc 0 ac 0
IOBDN  0 DMOUTN dc 0 ac 0
VOBC   OBCMI OBCMO dc 0 ac 0
IOBC   0 OBCMO dc 0 ac 0
VOBNP  OBTP OBNP dc 0 ac 0
VOBNN  OBTN OBNN dc 0 ac 0
IOBNP  0 OBNP dc 0 ac 0
IOBNN  0 OBNN dc 0 ac 0

* ----------------------------------------------------------------------------
* Quadrature demodulator common-mode loop, integrating
* ----------------------------------------------------------------------------

VDQDD  DQVDD 0 {vdd}
VDQCM  DQVCM 0 {vdd/2}
IDQIB  DQVDD DQIB 10u
VDQIP  DQINP 0 1.0
VDQIN  DQINN 0 1.0
VDQPH  DQPH 0 {vdd}
VDQPB  DQPHB 0 0
VDQDU  DQDUMP 0 0
VDQST  DQSTB 0 0
XDQ    DQINP DQINN DQOUTP DQOUTN DQPH DQPHB DQDUMP DQVCM DQIB DQCMO DQCMI DQVDD 0 demod_q
* load: the comparator and the wire to it
CDQP   DQOUTP 0 20f     $ estimate, as in the amplifier
CDQN   DQOUTN 0 20f
XDQC   DQOUTN DQOUTP DQSTB DQCMP DQCMPB DQVDD 0 comparator
VDQJ   DQCMI DQCMO dc 0 ac 0
IDQJ   0 DQCMO dc 0 ac 0

.control
set num_threads=1
op

* gain stage, differential
alter @vgsdp[acmag] = 0.5
alter @vgsdn[acmag] = -0.5
ac dec 20 100 10g
set pv = $curplot
let tv = -(v(gsoutp) - v(gsoutn))/(v(gsfbp) - v(gsfbn))
alter @vgsdp[acmag] = 0
alter @vgsdn[acmag] = 0
alter @igsdp[acmag] = 0.5
alter @igsdn[acmag] = -0.5
ac dec 20 100 10g
alter @igsdp[acmag] = 0
alter @igsdn[acmag] = 0
let ib = -(i(vgsdp) - i(vgsdn))
let ti = (1 - ib)/ib
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=last
meas ac phc find tph at=fc
let pm_gain_dm_deg = 180 + phc
let t0_gain_dm = tmag[0]
echo "pm_gain_dm_deg = $&pm_gain_dm_deg"
echo "t0_gain_dm = $&t0_gain_dm"
set pm_dm = "$&pm_gain_dm_deg"

* gain stage, common mode
alter @vgsc[acmag] = 1
ac dec 20 100 10g
set pv = $curplot
let tv = -v(gscmo)/v(gscmi)
alter @vgsc[acmag] = 0
alter @igsc[acmag] = 1
ac dec 20 100 10g
alter @igsc[acmag] = 0
let ib = -i(vgsc)
let ti = (1 - ib)/ib
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=last
meas ac phc find tph at=fc
let pm_gain_cm_deg = 180 + phc
echo "pm_gain_cm_deg = $&pm_gain_cm_deg"

* band-pass, node 1
alter @vbpj1[acmag] = 1
ac dec 50 1k 100meg
set pv = $curplot
let tv = -v(bpc1o)/v(bpc1i)
alter @vbpj1[acmag] = 0
alter @ibpj1[acmag] = 1
ac dec 50 1k 100meg
alter @ibpj1[acmag] = 0
let io = -i(vbpj1)
let ti = -io/(io + 1)
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_bp_cm1_deg = $&pm"
set pm_bp1 = "$&pm"

* band-pass, node 2
alter @vbpj2[acmag] = 1
ac dec 50 1k 100meg
set pv = $curplot
let tv = -v(bpc2o)/v(bpc2i)
alter @vbpj2[acmag] = 0
alter @ibpj2[acmag] = 1
ac dec 50 1k 100meg
alter @ibpj2[acmag] = 0
let io = -i(vbpj2)
let ti = -io/(io + 1)
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_bp_cm2_deg = $&pm"
set pm_bp2 = "$&pm"

* demodulator
alter @vdmj[acmag] = 1
ac dec 20 1k 1g
set pv = $curplot
let tv = -v(dmcmo)/v(dmcmi)
alter @vdmj[acmag] = 0
alter @idmj[acmag] = 1
ac dec 20 1k 1g
alter @idmj[acmag] = 0
let il = -i(vdmj)
let ti = (1 - il)/il
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_demod_cm_deg = $&pm"
set pm_dm_i = "$&pm"

* quadrature demodulator
alter @vdqj[acmag] = 1
ac dec 20 1k 1g
set pv = $curplot
let tv = -v(dqcmo)/v(dqcmi)
alter @vdqj[acmag] = 0
alter @idqj[acmag] = 1
ac dec 20 1k 1g
alter @idqj[acmag] = 0
let il = -i(vdqj)
let ti = (1 - il)/il
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
echo "pm_demod_q_cm_deg = $&pm"

* worst amplifier loop of the filter cells
let pm_filter_deg = min(min(min(pm, $pm_dm_i), $pm_bp1), $pm_bp2)
echo "pm_filter_deg = $&pm_filter_deg"

* output stage, differential
* The phase of these loops is folded into one turn, because the
* common-mode loop's can start a turn away.
alter @vobdp[acmag] = 0.5
alter @vobdn[acmag] = -0.5
ac dec 20 100 1g
set pv = $curplot
let tv = -(v(dmoutp) - v(dmoutn))/(v(dmfbp) - v(dmfbn))
alter @vobdp[acmag] = 0
alter @vobdn[acmag] = 0
alter @iobdp[acmag] = 0.5
alter @iobdn[acmag] = -0.5
ac dec 20 100 1g
alter @iobdp[acmag] = 0
alter @iobdn[acmag] = 0
let ib = -(i(vobdp) - i(vobdn))
let ti = (1 - ib)/ib
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=last
meas ac phc find tph at=fc
let pm_outbuf_dm_deg = 180 + phc - 360*floor((360 + phc)/360)
let fu_outbuf_dm_mhz = fc/1e6
echo "pm_outbuf_dm_deg = $&pm_outbuf_dm_deg"
echo "fu_outbuf_dm_mhz = $&fu_outbuf_dm_mhz"

* output stage, common mode
alter @vobc[acmag] = 1
ac dec 20 100 1g
set pv = $curplot
let tv = -v(obcmo)/v(obcmi)
alter @vobc[acmag] = 0
alter @iobc[acmag] = 1
ac dec 20 100 1g
alter @iobc[acmag] = 0
let il = -i(vobc)
let ti = (1 - il)/il
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=last
meas ac phc find tph at=fc
let pm_outbuf_cm_deg = 180 + phc - 360*floor((360 + phc)/360)
echo "pm_outbuf_cm_deg = $&pm_outbuf_cm_deg"

* output stage, offset nulling, chopper held
alter @vobnp[acmag] = 0.5
alter @vobnn[acmag] = -0.5
ac dec 20 1 100meg
set pv = $curplot
let tv = -(v(obnp) - v(obnn))/(v(obtp) - v(obtn))
alter @vobnp[acmag] = 0
alter @vobnn[acmag] = 0
alter @iobnp[acmag] = 0.5
alter @iobnn[acmag] = -0.5
ac dec 20 1 100meg
alter @iobnp[acmag] = 0
alter @iobnn[acmag] = 0
let ib = -(i(vobnp) - i(vobnn))
let ti = (1 - ib)/ib
let tv = {$pv}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=last
meas ac phc find tph at=fc
let pm_outbuf_null_deg = 180 + phc - 360*floor((360 + phc)/360)
let fu_outbuf_null_khz = fc/1e3
echo "pm_outbuf_null_deg = $&pm_outbuf_null_deg"
echo "fu_outbuf_null_khz = $&fu_outbuf_null_khz"
.endc
.end
