* model pgood: comparator thresholds on slow VOUT ramps, delays on fast ones

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

VIN vin 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 500n
RSHUNT ibias 0 20meg
CSOURCE ibias 0 1p
XBIAS ibias vin ib_ea ib_pg hold vin 0 ldo_bias
XEA_DIODE ib_ea ib_ea 0 0 sg13_hv_nmos w=2u l=4u
VHOLD hold 0 0.1
VREF vref_source 0 1.0
RREF vref_source vref 10k

* VOUT at 5 mV/us up through 93 %, at 100 mV/us down and up through both, then at 5 mV/us
* down through 87 %
VOUT vout_source 0 pwl(0 1.0 1u 1.0 2u 1.09 12u 1.14 13u 1.2 15u 1.2 17u 1.0 19u 1.0 21u 1.2
+ 22u 1.2 23u 1.07 33u 1.02 34u 1.0 35u 1.0)
RVOUT vout_source vout 1

* the power-good string on VOUT, the pass device off and C_bottom on a 1.0 V source
VREFH vrefh 0 1.0
XPASS vin vout vout fb pgr pgf vrefh 0 vin vin 0 ldo_pass

XPGOOD pgr pgf vref ib_pg vin vddd cmp vin vddd 0 ldo_pgood

* the sequencer's input as load
XLOADP cmp_b cmp vddd vddd sg13_lv_pmos w=0.3u l=0.13u
XLOADN cmp_b cmp 0 0 sg13_lv_nmos w=0.3u l=0.13u
XWIRE_CMP cmp 0 cparasitic c=10f

.control
save v(vout) v(cmp) v(vddd)
tran 10n 35u 0 10n
set wr_singlescale
set wr_vecnames
wrdata pgood.dat v(vout) v(cmp) v(vddd)
.endc

.end
