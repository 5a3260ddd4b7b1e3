* model pass: divider time constant under an ideal loop, and discharge in power-down

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

VIN vin 0 {vdd}

* The divider as the hold leaves it: FB shorted to VREFS and VSENSE at 0 V until 1 us. Then an
* ideal amplifier holds FB at VREFS, as the loop does, and VSENSE rises as R_top recharges C_top.
VREFS vrefs 0 1.0
VRELEASE release 0 pwl(0 0 1u 0 1.001u 1)
VHOLD hold 0 pwl(0 1 1u 1 1.001u 0)
BAMP vsense 0 V = v(release) * 1e5 * (v(vrefs) - v(fb))
SHOLD fb vrefs hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=100 roff=1e13
XDIVIDER vin vsense vsense fb pgr pgf vrefs 0 vin vin 0 ldo_pass

* VOUT charged to 1.2 V on 200 pF, power-down from 1 us
VPD pd_source 0 pwl(0 0 1u 0 1.005u {vdd})
VPDB pdb_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
RPD pd_source pd_h 1k
RPDB pdb_source pd_hb 1k
XDISCHARGE vin vout vout fb_off pgr_off pgf_off vrefs_off pd_h pd_hb vin 0 ldo_pass
VREFS_OFF vrefs_off 0 0
XCL1 vout 0 cap_cmim w=182.6u l=182.6u
XCL2 vout 0 cap_cmim w=182.6u l=182.6u
XCL3 vout 0 cap_cmim w=182.6u l=182.6u
XCL4 vout 0 cap_cmim w=182.6u l=182.6u
.ic v(vout)=1.2

.control
save v(vrefs) v(vsense) v(vout)
tran 5n 16u 0 5n
set wr_singlescale
set wr_vecnames
wrdata pass.dat v(vrefs) v(vsense) v(vout)
.endc

.end
