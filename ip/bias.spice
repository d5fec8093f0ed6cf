* ----------------------------------------------------------------------------
* bias.spice  reference currents and mid-rail common mode
* ----------------------------------------------------------------------------

.subckt bias_full IBIAS VCM IB1 IB2 IB3 IB4 IB5 VDD VSS

* input diode
XMN0  IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ long L for mirror accuracy at 10 uA

* nfet mirror to the pfet diode
XMN1  PG    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1:1 with the input diode
XMP0  PG    PG    VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide so Vsg stays near 1 V at ss -40 C and outputs reach 1.0 V

* pfet outputs, 10 uA each into the blocks' own diodes
XMP1  IB1   PG    VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gain_stage
XMP2  IB2   PG    VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ bandpass
XMP3  IB3   PG    VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ in-phase demodulator
XMP4  IB4   PG    VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ quadrature demodulator
XMP5  IB5   PG    VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ output stage, 2 uA

* mid-rail divider
* Two equal res_high_po bodies of about 120 kohm each, so 7.5 uA at 1.8 V and
* 60 kohm seen by the common-mode feedback gates; equal geometry keeps the
* ratio at one half over the resistor corners.
XRT   VDD   VCM   VSS sky130_fd_pr__res_high_po w=0.69 l=254    $ 120 kohm, upper half
XRB   VCM   VSS   VSS sky130_fd_pr__res_high_po w=0.69 l=254    $ 120 kohm, lower half
XCV   VCM   VSS       sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 1.8 pF, holds VCM against kickback of the switched loads

.ends bias_full

* Bench copies of the front blocks use this form. It leaves IB5 on VDD, where
* its mirror carries no current.
.subckt bias IBIAS VCM IB1 IB2 IB3 IB4 VDD VSS
XFULL IBIAS VCM IB1 IB2 IB3 IB4 VDD VDD VSS bias_full
.ends bias
