* ----------------------------------------------------------------------------
* naichop.spice  amplifier top level, analog blocks and drivers
* ----------------------------------------------------------------------------
* The controller (rtl/naichop_ctrl.sv) sits outside this netlist. It drives
* PH, PQ, CAL, T4..T0, STROBE and DUMP and reads CMP, and the benches connect it
* through d_cosim.

.subckt naichop INP INN CALP CALN OUTP OUTN IBIAS
+ PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP CMP VDD VSS

* bias
XBIAS IBIAS VCM IB1 IB2 IB3 IB4 IB5 VDD VSS bias_full

* switch drives
XDRV  PH PQ CAL T4 T3 T2 T1 T0 STROBE DUMP
+     SBD SBDB SBX SBXB SCD SCDB SCX SCXB PHD PHDB PQD PQDB HALF BT4 BT3 BT2 BT1 BT0 STB DMP VDD VSS drivers

* signal path
XCHOP INP INN CALP CALN GIP GIN SBD SBDB SBX SBXB SCD SCDB SCX SCXB VDD VSS chop_in
XGAIN GIP GIN GOP GON GOP GON VCM IB1 GCM GCM VDD VSS gain_stage
XBP   GOP GON N1P N1N BT4 BT3 BT2 BT1 BT0 HALF VCM IB2 BC1 BC1 BC2 BC2 VDD VSS bandpass
XDMI  N1P N1N DIP DIN DIP DIN PHD PHDB VCM IB3 DCI DCI VDD VSS demod
XDMQ  N1P N1N QP QN PQD PQDB DMP VCM IB4 DCQ DCQ VDD VSS demod_q
* CMP high keeps the trial bit. It must mean f0 above 250 kHz, where the
* quadrature output is negative (QN above QP).
XCMP  QN QP STB CMP CMPB VDD VSS comparator

* output filter and buffer
XOUT  DIP DIN OUTP OUTN OUTP OUTN PHD PHDB VCM IB5 OCM OCM ONP ONN ONP ONN VDD VSS outbuf

* estimated wire loads
* Plain capacitors here stand for routing that is not drawn yet; each value
* is an estimate of about 0.1 fF/um of metal over the planned distance.
CWGIP  GIP  VSS 20f    $ estimate, 200 um from the modulator to the gain stage
CWGIN  GIN  VSS 20f    $ estimate
CWGOP  GOP  VSS 20f    $ estimate, 200 um to the band-pass
CWGON  GON  VSS 20f    $ estimate
CWN1P  N1P  VSS 40f    $ estimate, 400 um to both demodulators
CWN1N  N1N  VSS 40f    $ estimate
CWQP   QP   VSS 20f    $ estimate, 200 um to the comparator
CWQN   QN   VSS 20f    $ estimate
CWDIP  DIP  VSS 10f    $ estimate, 100 um from the demodulator to the output stage
CWDIN  DIN  VSS 10f    $ estimate
CWOP   OUTP VSS 30f    $ estimate, 300 um to the pad ring
CWON   OUTN VSS 30f    $ estimate
CWVCM  VCM  VSS 100f   $ estimate, 1 mm shared by every block
CWSBD  SBD  VSS 20f    $ estimate, switch drives 200 um each
CWSBDB SBDB VSS 20f    $ estimate
CWSBX  SBX  VSS 20f    $ estimate
CWSBXB SBXB VSS 20f    $ estimate
CWSCD  SCD  VSS 20f    $ estimate
CWSCDB SCDB VSS 20f    $ estimate
CWSCX  SCX  VSS 20f    $ estimate
CWSCXB SCXB VSS 20f    $ estimate
CWPHD  PHD  VSS 30f    $ estimate, 100 um more to the output stage
CWPHDB PHDB VSS 30f    $ estimate
CWPQD  PQD  VSS 20f    $ estimate
CWPQDB PQDB VSS 20f    $ estimate
CWDMP  DMP  VSS 20f    $ estimate

.ends naichop
