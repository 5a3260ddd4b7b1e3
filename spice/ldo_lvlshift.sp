* Level shifters, VDDD detector and VIN lockout
.subckt ldo_lvlshift BIAS_EN PD BIAS_EN_H PD_H PD_HB VIN_OK VREF IBIAS VIN VDDD VSS

* Invert inputs on VDDD
XBIAS_INVP BIAS_EN_B BIAS_EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u
* drives one pull-down gate within a few ns
XBIAS_INVN BIAS_EN_B BIAS_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* drives one pull-down gate within a few ns
XPD_INVP PD_B PD VDDD VDDD sg13_lv_pmos w=1u l=0.13u
* drives one pull-down gate within a few ns
XPD_INVN PD_B PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* drives one pull-down gate within a few ns
XWIRE_BIAS_EN_B BIAS_EN_B VSS cparasitic c=3f
XWIRE_PD_B PD_B VSS cparasitic c=3f

* Bias enable latch
XBIAS_SET BIAS_LATCH_B BIAS_EN BIAS_COMMON VSS sg13_hv_nmos w=4u l=0.5u
* with 1.08 V of gate drive it must beat the latch PMOS at 3.6 V
XBIAS_RESET BIAS_LATCH BIAS_EN_B BIAS_COMMON VSS sg13_hv_nmos w=4u l=0.5u
* same as the set side
XBIAS_GATE BIAS_COMMON ENABLE VSS VSS sg13_hv_nmos w=8u l=0.5u
* full VIN gate drive: tens of mV in series with the set side
XBIAS_LOAD BIAS_LATCH BIAS_LATCH_B VIN VIN sg13_hv_pmos w=0.3u l=2u
* weak: a fraction of the pull-down current at the slow cold corner
XBIAS_LOAD_B BIAS_LATCH_B BIAS_LATCH VIN VIN sg13_hv_pmos w=0.3u l=2u
* same as the other side
XWIRE_BIAS_LATCH BIAS_LATCH VSS cparasitic c=3f
XWIRE_BIAS_LATCH_B BIAS_LATCH_B VSS cparasitic c=3f
XWIRE_BIAS_COMMON BIAS_COMMON VSS cparasitic c=2f

* Power-down latch
XPD_SET PD_LATCH_B PD PD_COMMON VSS sg13_hv_nmos w=4u l=0.5u
* with 1.08 V of gate drive it must beat the latch PMOS at 3.6 V
XPD_RESET PD_LATCH PD_B PD_COMMON VSS sg13_hv_nmos w=4u l=0.5u
* same as the set side
XPD_GATE PD_COMMON ENABLE VSS VSS sg13_hv_nmos w=8u l=0.5u
* full VIN gate drive: tens of mV in series with the set side
XPD_LOAD PD_LATCH PD_LATCH_B VIN VIN sg13_hv_pmos w=0.3u l=2u
* weak: a fraction of the pull-down current at the slow cold corner
XPD_LOAD_B PD_LATCH_B PD_LATCH VIN VIN sg13_hv_pmos w=0.3u l=2u
* same as the other side
XWIRE_PD_LATCH PD_LATCH VSS cparasitic c=3f
XWIRE_PD_LATCH_B PD_LATCH_B VSS cparasitic c=3f
XWIRE_PD_COMMON PD_COMMON VSS cparasitic c=2f

* Sense VDDD
* The pull-up is a 500 um long PMOS stack with its gates on VDDD. It passes a few tens of nA while VDDD
* is present and turns fully on when VDDD is gone. The trip point follows the NMOS threshold, about 0.5 V
* hot to 0.75 V cold.
XDET_LOAD1 DET_1 VDDD VIN VIN sg13_hv_pmos w=0.3u l=100u
* 1 of 5 in series: below 50 nA at 3.6 V and 1.08 V cold
XDET_LOAD2 DET_2 VDDD DET_1 VIN sg13_hv_pmos w=0.3u l=100u
* 2 of 5 in series
XDET_LOAD3 DET_3 VDDD DET_2 VIN sg13_hv_pmos w=0.3u l=100u
* 3 of 5 in series
XDET_LOAD4 DET_4 VDDD DET_3 VIN sg13_hv_pmos w=0.3u l=100u
* 4 of 5 in series
XDET_LOAD5 DET VDDD DET_4 VIN sg13_hv_pmos w=0.3u l=100u
* 5 of 5 in series
XDET_SENSE DET VDDD VSS VSS sg13_hv_nmos w=0.3u l=10u
* about 1/17 of an IBIAS unit: sinks the pull-up current once VDDD passes the trip point
XWIRE_DET DET VSS cparasitic c=3f

* Buffer detector
XDET_INVP DET_B DET VIN VIN sg13_hv_pmos w=0.5u l=0.5u
* light load on the weak detector node
XDET_INVN DET_B DET VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* light load on the weak detector node
XWIRE_DET_B DET_B VSS cparasitic c=3f

* Wait after VDDD returns
* The sequencer's registers come up in any state when VDDD returns, so VIN_OK, its reset, is held low
* for about 1.5 us after the detector sees VDDD again. WAIT is pulled to VIN while VDDD is
* absent and discharged by a small sink once it is back. The sink is gated by the detector, so neither
* state draws current.
XWAIT_SET WAIT DET_B VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XWAIT_SINK WAIT IBIAS WAIT_1 VSS sg13_hv_nmos w=0.5u l=8u
* 1/8 of the IBIAS unit: 60 nA
XWAIT_GATE WAIT_1 DET_B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XWAIT_DELAY WAIT VSS cap_cmim w=5u l=5u
* 37 fF: with the inverter and the wire, 1 to 1.5 us from VIN to the inverter's threshold
XWAIT_INVP WAIT_B WAIT VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XWAIT_INVN WAIT_B WAIT VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XWAIT_BUFP WAIT_H WAIT_B VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XWAIT_BUFN WAIT_H WAIT_B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XWIRE_WAIT WAIT VSS cparasitic c=3f
XWIRE_WAIT_1 WAIT_1 VSS cparasitic c=2f
XWIRE_WAIT_B WAIT_B VSS cparasitic c=2f
XWIRE_WAIT_H WAIT_H VSS cparasitic c=3f

* Divide VIN
* 11 units above the tap and 7 below it, 1.45 MOhm a unit, so VREF meets the tap at 18/7 of VREF
* (2.571 V). Once VIN is valid the bottom switch opens and adds 0.857 units below the tap, which
* moves the threshold down to 2.400 V.
XDIV_TOP VIN TAP_DETECT VSS rhigh w=0.5u l=3136u b=0
* 7 units, 0.13 uA at 3.3 V: TAP_DETECT at 0.61 of VIN
XDIV_UPPER TAP_DETECT TAP VSS rhigh w=0.5u l=1792u b=0
* 4 units
XDIV_LOWER TAP DIV_BOTTOM VSS rhigh w=0.5u l=3136u b=0
* 7 units
XDIV_HYSTERESIS DIV_BOTTOM VSS VSS rhigh w=0.5u l=384u b=0
* 0.857 units
* Compensate divider
* The divider's own capacitance to the substrate and the pair's gates, about 0.35 pF at TAP
* against 6.6 MOhm, held TAP 4 us behind VIN, so a brown-out at 1.5 V/us reached 1.8 V before TAP
* passed VREF. Capacitors across the top and the bottom set the same ratio as the resistors,
* 7.857/18.857 with the hysteresis segment in, counting the parasitic capacitance at TAP, so TAP
* follows a fast edge of VIN as it follows a slow one.
XDIV_CTOP1 VIN TAP cap_cmim w=21.2u l=21.2u
XDIV_CTOP2 VIN TAP cap_cmim w=21.2u l=21.2u
* 1.35 pF in all, four times the parasitic capacitance, so its spread over the corners moves the
* ratio by little; two plates of at most 30 um a side
XDIV_CBOT1 TAP VSS cap_cmim w=21.9u l=21.9u
XDIV_CBOT2 TAP VSS cap_cmim w=21.9u l=21.9u
* 1.44 pF: the ratio with the parasitic capacitance counted asks for 1.54 pF; trimmed with the
* first comparator so that a 20 us ramp released at the slow ramp's level (2.577 V against
* 2.569 V at tt)
XWIRE_TAP_DETECT TAP_DETECT VSS cparasitic c=3f
XWIRE_TAP TAP VSS cparasitic c=3f
XWIRE_DIV_BOTTOM DIV_BOTTOM VSS cparasitic c=3f

* Switch hysteresis
* Shorting the bottom segment rather than switching the comparator between taps leaves the input
* on the divider through every transition, so it never floats while the decision flips. The gate is
* VALID_H inverted, so the divider switches exactly when VALID_H does, and the regeneration carries the
* slow current-mode decision through the lockout gate at once; driven from LOCKOUT_H, the switch held
* until LOCKOUT_H fell below its threshold, and the lockout gate lingered half-way on slow ramps.
XHYSTERESIS DIV_BOTTOM HYSTERESIS_GATE VSS VSS sg13_hv_nmos w=2u l=0.5u
* a few kOhm against 26 MOhm: about 1 mV on the rising threshold

* Filter reference
* VREF reaches the pair through 7 units of the divider's resistor in two segments, so both inputs
* sit behind similar resistance. The gmin stepping of an operating point then pulls TAP and
* REF_INPUT down alike, and the lockout does not trip and release on the way, which made the
* regulator's operating point fail to converge.
XREF_UPPER VREF REF_MIDDLE VSS rhigh w=0.5u l=1792u b=0
* 4 units; only gates load REF_INPUT, so no DC drop
XREF_LOWER REF_MIDDLE REF_INPUT VSS rhigh w=0.5u l=1344u b=0
* 3 units
XWIRE_REF_MIDDLE REF_MIDDLE VSS cparasitic c=3f
XWIRE_REF_INPUT REF_INPUT VSS cparasitic c=3f
XREF_HOLD REF_INPUT VSS cap_cmim w=10u l=10u
* 0.15 pF: the reference side's drains sit on VIN, and a 1.8 V/us brown-out pulled REF_INPUT
* 20 mV down through them, which delayed the decision by 0.03 us; larger would slow the
* comparator's turn-round when VREF comes after VIN

* Compare tap with VREF
XTAIL TAIL IBIAS VSS VSS sg13_hv_nmos w=2u l=16u
* a quarter of the IBIAS unit: 125 nA; twice as much made the dc bench's operating points at
* ss_cold and 2.7 V fall back to the transient operating point, and some failed
XINPUT_REF1 VIN REF_INPUT TAIL VSS sg13_hv_nmos w=4u l=4u
XINPUT_REF2 VIN REF_INPUT TAIL VSS sg13_hv_nmos w=4u l=4u
* weak inversion, 32 um2 for about 2 mV of offset at the tap
XINPUT_TAP1 MIRROR TAP TAIL VSS sg13_hv_nmos w=4u l=4u
XINPUT_TAP2 MIRROR TAP TAIL VSS sg13_hv_nmos w=4u l=4u
* matches the reference side; halves cross-coupled in the layout
XMIRROR_DIODE MIRROR MIRROR VIN VIN sg13_hv_pmos w=0.5u l=4u
* only 2 um2, because the gate charge of MIRROR rides on VIN and sets the delay in a fast
* brown-out
XMIRROR_OUT ABOVE MIRROR VIN VIN sg13_hv_pmos w=0.5u l=4u
* matches the diode: copies the tap side's current
XWIRE_TAIL TAIL VSS cparasitic c=3f
XWIRE_MIRROR MIRROR VSS cparasitic c=3f
XASSIST MIRROR VSS cap_cmim w=4u l=4u
* 24 fF: as VIN falls, the mirror's gate is held back and its current drops by 24 fF times the
* slope, 36 nA at 1.5 V/us, so a fast brown-out trips early. A dip from 3.6 to 2.5 V in 1 us
* does not trip at any corner; with 7 um a side it did at ff.

* Decide against half the tail
* ABOVE rises once the tap side carries more than half of the tail current, that is once TAP
* exceeds VREF. Below that, and while VIN is too low for the mirror, the sink holds ABOVE low,
* because it is fed from the IBIAS pin.
XABOVE_SINK ABOVE IBIAS VSS VSS sg13_hv_nmos w=1u l=14u
* 71 nA: half the tail plus the load
XABOVE_LOAD ABOVE PBIAS VIN VIN sg13_hv_pmos w=1u l=8u
* 8 nA from the PMOS reference; holds ABOVE high in the first gmin steps, where the IBIAS pin is
* still starved
XWIRE_ABOVE ABOVE VSS cparasitic c=3f

* Sense ABOVE below VIN
* A PMOS against a small sink turns BELOW on once ABOVE is about a threshold under VIN, so the
* starved ABOVE node swings about 0.6 V rather than down to the NAND's threshold near VIN/2.
* BELOW clears VIN_OK only. Driving the lockout gate with it failed 2 of 150 mismatch operating
* points of the dc bench at ss_cold, where gmin stepping pulled ABOVE that far below VIN.
XDECIDE_P BELOW ABOVE VIN VIN sg13_hv_pmos w=1u l=0.5u
XDECIDE_SINK BELOW IBIAS VSS VSS sg13_hv_nmos w=1u l=16u
* 62 nA, drawn only while ABOVE is low
XWIRE_BELOW BELOW VSS cparasitic c=3f

* Sense VIN presence
* The PMOS turns on once 0.39 of VIN exceeds its threshold, 0.9 to 1.8 V of VIN over the corners.
* Below that the sink, fed from the IBIAS pin, holds VIN_PRESENT low.
XPRESENT_SENSE VIN_PRESENT TAP_DETECT VIN VIN sg13_hv_pmos w=1u l=1u
* strong once VIN is well above its trip point, so VIN_PRESENT sits at VIN
XPRESENT_SINK VIN_PRESENT IBIAS VSS VSS sg13_hv_nmos w=0.5u l=32u
* about 1/32 of the IBIAS unit: 15 nA
XWIRE_VIN_PRESENT VIN_PRESENT VSS cparasitic c=3f

* Sense VREF presence
* The sense device matches the bias sink with its gate on VREF, so it takes over from the half-current
* load once VREF comes within about 10 mV of the IBIAS diode voltage (0.6 to 0.8 V). Its current is
* limited to the sink's, so REF_ABSENT falls slowly and the comparator, which needs up to 8 us
* behind its reference filter to turn round when VREF appears, decides before the detector lets
* it through.
XPBIAS_DIODE PBIAS PBIAS VIN VIN sg13_hv_pmos w=1u l=4u
* PMOS reference for the load
XPBIAS_SINK PBIAS IBIAS VSS VSS sg13_hv_nmos w=0.5u l=32u
* about 1/32 of the IBIAS unit: 15 nA
XREF_LOAD REF_ABSENT PBIAS VIN VIN sg13_hv_pmos w=1u l=8u
* half the reference: 7.5 nA
XREF_SENSE REF_ABSENT VREF REF_LIMIT VSS sg13_hv_nmos w=0.5u l=32u
* same as the bias sink
XREF_LIMIT REF_LIMIT IBIAS VSS VSS sg13_hv_nmos w=0.5u l=32u
* 15 nA at most, so 7.5 nA discharges the delay capacitor
XREF_DELAY REF_ABSENT VSS cap_cmim w=10u l=10u
* 0.15 pF: 20 to 40 us from VIN down to the inverter's threshold
XWIRE_PBIAS PBIAS VSS cparasitic c=3f
XWIRE_REF_LIMIT REF_LIMIT VSS cparasitic c=2f

* Combine conditions
XREF_OKP REF_OK REF_ABSENT VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XREF_OKN REF_OK REF_ABSENT VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* minimum inverter
XLOCKOUT_P1 LOCKOUT_H ABOVE VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XLOCKOUT_P2 LOCKOUT_H VIN_PRESENT VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XLOCKOUT_P3 LOCKOUT_H REF_OK VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XLOCKOUT_N1 LOCKOUT_H ABOVE LOCKOUT_1 VSS sg13_hv_nmos w=0.5u l=0.5u
* half width: less load on the starved ABOVE node
XLOCKOUT_N2 LOCKOUT_1 VIN_PRESENT LOCKOUT_2 VSS sg13_hv_nmos w=1u l=0.5u
XLOCKOUT_N3 LOCKOUT_2 REF_OK VSS VSS sg13_hv_nmos w=1u l=0.5u
* three-input NAND, light loads
XVALID_P VALID_H LOCKOUT_H VIN VIN sg13_hv_pmos w=1u l=0.5u
XVALID_N VALID_H LOCKOUT_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* drives the VDDD follower, the force gate and the hysteresis inverter
XWIRE_REF_OK REF_OK VSS cparasitic c=3f
XWIRE_LOCKOUT_H LOCKOUT_H VSS cparasitic c=5f
XWIRE_VALID_H VALID_H VSS cparasitic c=5f
XHYSTERESIS_P HYSTERESIS_GATE VALID_H VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XHYSTERESIS_N HYSTERESIS_GATE VALID_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* minimum inverter for the hysteresis switch
XWIRE_HYSTERESIS_GATE HYSTERESIS_GATE VSS cparasitic c=3f

* Force power-down without VDDD or a valid VIN
XFORCE_P1 FORCE DET_B VIN VIN sg13_hv_pmos w=0.3u l=100u
XFORCE_P2 FORCE VALID_H VIN VIN sg13_hv_pmos w=0.3u l=100u
XFORCE_N1 FORCE DET_B FORCE_1 VSS sg13_hv_nmos w=1u l=0.5u
XFORCE_N2 FORCE_1 VALID_H VSS VSS sg13_hv_nmos w=1u l=0.5u
* two-input NAND driving two override gates and the inverter; its long pull-ups pass a few hundred
* nA, which keeps FORCE low in the first steps of an operating point's gmin stepping, while VALID_H
* is still undefined there
XENABLE_P ENABLE FORCE VIN VIN sg13_hv_pmos w=2u l=0.5u
XENABLE_N ENABLE FORCE VSS VSS sg13_hv_nmos w=1u l=0.5u
* drives the two latch gates
XWIRE_FORCE FORCE VSS cparasitic c=5f
XWIRE_ENABLE ENABLE VSS cparasitic c=5f
XBIAS_FORCE BIAS_LATCH FORCE VSS VSS sg13_hv_nmos w=1u l=0.5u
* clears the bias enable, full VIN gate drive
XPD_FORCE PD_LATCH_B FORCE VSS VSS sg13_hv_nmos w=1u l=0.5u
* sets power-down, full VIN gate drive

* Pass VIN_OK to VDDD
* A VIN-domain node is undefined while VIN is low, so the VDDD side defaults to low: the follower can
* only raise SENSE_VDDD while OK_H is high, and the leak holds it low when VIN is absent.
XOK_NORP1 OK_1 LOCKOUT_H VIN VIN sg13_hv_pmos w=1u l=0.5u
XOK_NORP2 OK_2 BELOW OK_1 VIN sg13_hv_pmos w=1u l=0.5u
XOK_NORP3 OK_H WAIT_H OK_2 VIN sg13_hv_pmos w=1u l=0.5u
XOK_NORN1 OK_H LOCKOUT_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XOK_NORN2 OK_H BELOW VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XOK_NORN3 OK_H WAIT_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* OK_H is VALID_H cut short by BELOW and held off by WAIT_H
XWIRE_OK_2 OK_2 VSS cparasitic c=2f
XWIRE_OK_H OK_H VSS cparasitic c=3f
XOK_FOLLOW VDDD OK_H SENSE_VDDD VSS sg13_hv_nmos w=1u l=0.5u
* OK_H at 2.35 V or more passes the whole of VDDD
XOK_CLEAR SENSE_VDDD LOCKOUT_H VSS VSS sg13_hv_nmos w=1u l=0.5u
XOK_CLEAR_FAST SENSE_VDDD BELOW VSS VSS sg13_hv_nmos w=1u l=0.5u
XOK_CLEAR_WAIT SENSE_VDDD WAIT_H VSS VSS sg13_hv_nmos w=1u l=0.5u
* clear VIN_OK as soon as the lockout or BELOW trips
XOK_LEAK SENSE_VDDD VDDD VSS VSS sg13_hv_nmos w=0.3u l=400u
* about 10 nA from VDDD while VIN_OK is high; one device, because the inner nodes of a stack of
* four stalled the transient operating point of the regulator benches
XOK_INV1P VIN_OK_B SENSE_VDDD VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
XOK_INV1N VIN_OK_B SENSE_VDDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* minimum inverter on VDDD
XOK_INV2P VIN_OK VIN_OK_B VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XOK_INV2N VIN_OK VIN_OK_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* drives the sequencer and the comparator's output stage
XWIRE_SENSE_VDDD SENSE_VDDD VSS cparasitic c=3f
XWIRE_VIN_OK_B VIN_OK_B VSS cparasitic c=2f

* Drive outputs
XBIAS_OUTP BIAS_EN_H BIAS_LATCH_B VIN VIN sg13_hv_pmos w=1u l=0.5u
* about 20 fF of load
XBIAS_OUTN BIAS_EN_H BIAS_LATCH_B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* about 20 fF of load
XPD_OUTP PD_H PD_LATCH_B VIN VIN sg13_hv_pmos w=2u l=0.5u
* about 120 fF of load
XPD_OUTN PD_H PD_LATCH_B VSS VSS sg13_hv_nmos w=1u l=0.5u
* about 120 fF of load
XPD_OUTBP PD_HB PD_LATCH VIN VIN sg13_hv_pmos w=2u l=0.5u
* about 120 fF of load
XPD_OUTBN PD_HB PD_LATCH VSS VSS sg13_hv_nmos w=1u l=0.5u
* about 120 fF of load

.ends ldo_lvlshift
