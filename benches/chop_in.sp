chop_in on-resistance at mid-rail
* ----------------------------------------------------------------------------
* chop_in.sp  on-resistance of one chopper path
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and drives
* ----------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vmid  mid   0 {vdd/2}
vhigh high  0 {vdd}
vlow  low   0 0

* ----------------------------------------------------------------------------
* Transmission gate path (SBD high)
* ----------------------------------------------------------------------------

* OUTP sits 1 mV below INP and every other pin at mid-rail, so only the
* selected path carries current.
vinp  inp   mid 0
voutp outp  0 {vdd/2-1m}
xdut  inp mid mid mid outp mid high low low high low high low high vdd 0 chop_in

* ----------------------------------------------------------------------------
* nfet alone (SBD high, SBDB high)
* ----------------------------------------------------------------------------

vinpn inpn  mid 0
voutn outpn 0 {vdd/2-1m}
xdut_nfet inpn mid mid mid outpn mid high high low high low high low high vdd 0 chop_in

.control
set num_threads=1
op
let r  = -1m/i(vinp)
let rn = -1m/i(vinpn)
echo "ron_ohm = $&r"
echo "ron_n_ohm = $&rn"
.endc
.end
