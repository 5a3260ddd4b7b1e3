* model ref: soft start and divider hold after power-down

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

VIN vin 0 {vdd}
VINEA vinea 0 {vdd}
IBIAS 0 ibias 500n
RSHUNT ibias 0 20meg
CSOURCE ibias 0 1p

* power-down released and the bias enabled at 1 us, as the level shifter does
VPD pd_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
VPDB pdb_source 0 pwl(0 0 1u 0 1.005u {vdd})
RPD pd_source pd_h 1k
RPDB pdb_source pd_hb 1k
XBIAS ibias pd_hb ib_ea ib_pg hold vin 0 ldo_bias
XPG_DIODE ib_pg ib_pg 0 0 sg13_hv_nmos w=2u l=4u

* reference through its source impedance
VREF vref_source 0 1.0
RREF vref_source vref 10k
CREF vref 0 1p
XREF vref pd_h pd_hb vrefs fb hold vin 0 ldo_ref

* the divider on FB with VOUT held at 0 V, as the decap holds it until the pair conducts, and
* the amplifier's inputs on VREFS and FB; its own supply carries its tail current
XPASS vin 0 0 fb pgr pgf vrefs pd_h pd_hb vin 0 ldo_pass
XEA vrefs vrefs fb 0 gate ib_ea vinea 0 ldo_ea
XGATE gate 0 cparasitic c=90f

.control
save v(vref_source) v(vref) v(vrefs) v(hold) v(vin) v(fb) i(VINEA)
tran 5n 20u 0 5n
set wr_singlescale
set wr_vecnames
wrdata ref.dat v(vref_source) v(vref) v(vrefs) v(hold) v(vin) v(fb) i(VINEA)
.endc

.end
