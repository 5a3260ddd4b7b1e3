* bench fixture: supplies, reference, bias and output load

* models for hand runs at tt; the sign-off tool sets its own corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=3.3 vddd=1.2

* solver options, the same as the sign-off configuration's
.options method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-15

* reference through its source impedance and capacitance
VREFSRC REFSRC 0 1.0
RREFSRC REFSRC VREF 10k
CREFSRC VREF 0 1p

* bias current with its source's shunt
IBIASSRC 0 IBIAS 500n
RBIASSRC IBIAS 0 20meg
CBIASSRC IBIAS 0 1p

* on-chip decoupling at VOUT, 200 pF
XCL1 VOUT 0 cap_cmim w=182.6u l=182.6u
XCL2 VOUT 0 cap_cmim w=182.6u l=182.6u
XCL3 VOUT 0 cap_cmim w=182.6u l=182.6u
XCL4 VOUT 0 cap_cmim w=182.6u l=182.6u
