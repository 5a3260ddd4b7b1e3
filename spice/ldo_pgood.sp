* Power-good comparator
.subckt ldo_pgood PGR PGF VREF IB BIAS_EN_H VIN_OK CMP VIN VDDD VSS

* Bias diode
XDIODE IB IB VSS VSS sg13_hv_nmos w=2u l=4u
* one tail unit as diode: 250 nA from ldo_bias

* Tail
XTAIL1 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u
XTAIL2 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u
XTAIL3 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u
XTAIL4 TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u
* four units: 1 uA

* Steer tail to one pair
* The tail is steered instead of switching the taps, so no tap is ever left floating and the decision
* feeds back through the steering switches without a dead band.
XSTEER_RISE SOURCE_RISE OUT_HBB TAIL VSS sg13_hv_nmos w=2u l=0.5u
* millivolts of drop at 1 uA
XSTEER_FALL SOURCE_FALL OUT_HB TAIL VSS sg13_hv_nmos w=2u l=0.5u
* millivolts of drop at 1 uA

* Hold the reference through the soft start
* The soft start draws up to 66 uA through the VREF pin's source impedance, so the pin sags by up to
* two thirds of the soft start's remaining step, and the comparator tripped at 90 % of VOUT on the
* wake-up ramp. The pair's reference is sampled while the bias is off, held until the first rising
* decision and then tracks the pin again. The filter resistor makes the hold insensitive to the few
* nanoseconds between BIAS_EN_H and the soft start's switch.
XHOLD_FILTER VREF REF_FILTER VSS rhigh w=0.5u l=74u b=0
* about 200 kOhm: 200 ns with the hold capacitor
XHOLD_SWITCH REF_FILTER TRACK REF_HELD VSS sg13_hv_nmos w=0.5u l=0.5u
* at least 1.3 V of gate drive with the source at 1 V; under 1 mV of charge on opening
XHOLD_CAP REF_HELD VSS cap_cmim w=25.8u l=25.8u
* 1 pF: the pairs' gates pull it 4 to 10 mV down as the bias starts, which the tap's 3 pF lead allows for

* Remember the first rising decision
* A NOR latch is set by OUT_HB and cleared while the bias is off. TRACK is low only with the bias on
* and the latch clear.
XBIAS_OFFP BIAS_OFF BIAS_EN_H VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XBIAS_OFFN BIAS_OFF BIAS_EN_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XSEEN_P1 SEEN_1 BIAS_OFF VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XSEEN_P2 SEEN SEEN_B SEEN_1 VIN sg13_hv_pmos w=0.5u l=0.5u
XSEEN_N1 SEEN BIAS_OFF VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XSEEN_N2 SEEN SEEN_B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XSEEN_BP1 SEEN_B_1 OUT_HB VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XSEEN_BP2 SEEN_B SEEN SEEN_B_1 VIN sg13_hv_pmos w=0.5u l=0.5u
XSEEN_BN1 SEEN_B OUT_HB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XSEEN_BN2 SEEN_B SEEN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XTRACK_P1 TRACK BIAS_EN_H VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XTRACK_P2 TRACK SEEN_B VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XTRACK_N1 TRACK BIAS_EN_H TRACK_1 VSS sg13_hv_nmos w=0.5u l=0.5u
XTRACK_N2 TRACK_1 SEEN_B VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* Rising threshold pair, halves cross-coupled in the layout
XREF_RISE1 MIRROR REF_HELD SOURCE_RISE VSS sg13_hv_nmos w=2u l=2u
XREF_RISE2 MIRROR REF_HELD SOURCE_RISE VSS sg13_hv_nmos w=2u l=2u
* weak inversion at 500 nA, 8 um2 for a few mV of offset
XSENSE_RISE1 OUT_H PGR SOURCE_RISE VSS sg13_hv_nmos w=2u l=2u
XSENSE_RISE2 OUT_H PGR SOURCE_RISE VSS sg13_hv_nmos w=2u l=2u
* matches its reference device

* Falling threshold pair, halves cross-coupled in the layout
XREF_FALL1 MIRROR REF_HELD SOURCE_FALL VSS sg13_hv_nmos w=2u l=2u
XREF_FALL2 MIRROR REF_HELD SOURCE_FALL VSS sg13_hv_nmos w=2u l=2u
* weak inversion at 500 nA, 8 um2 for a few mV of offset
XSENSE_FALL1 OUT_H PGF SOURCE_FALL VSS sg13_hv_nmos w=2u l=2u
XSENSE_FALL2 OUT_H PGF SOURCE_FALL VSS sg13_hv_nmos w=2u l=2u
* matches its reference device

* Mirror load
* Each side is two halves of 0.5 um, drawn diode, output, output, diode.
XMIRROR_DIODE1 MIRROR MIRROR VIN VIN sg13_hv_pmos w=0.5u l=4u
XMIRROR_DIODE2 MIRROR MIRROR VIN VIN sg13_hv_pmos w=0.5u l=4u
* long for gain and matching, about 0.9 V source-gate at 500 nA
XMIRROR_OUT1 OUT_H MIRROR VIN VIN sg13_hv_pmos w=0.5u l=4u
XMIRROR_OUT2 OUT_H MIRROR VIN VIN sg13_hv_pmos w=0.5u l=4u
* matches the diode

* Power-down pull
* With BIAS_EN_H low the tail is off, and this device holds OUT_H at VIN, so CMP is a defined low.
XPULL OUT_H BIAS_EN_H VIN VIN sg13_hv_pmos w=0.5u l=0.5u
* off and silent once the bias is enabled

* Buffer decision
* The first inverter is ratioed so that it trips about one source-gate drop below VIN, where the mirror diode
* sits. The pair then balances with equal drain voltages and the thresholds carry no systematic offset.
XINV1P OUT_HB OUT_H VIN VIN sg13_hv_pmos w=1u l=0.5u
* strong side: trip near the mirror voltage
XINV1N OUT_HB OUT_H VSS VSS sg13_hv_nmos w=0.3u l=4u
* weak side: also keeps the leakage low with OUT_H near the tail voltage
XINV2P OUT_HBB OUT_HB VIN VIN sg13_hv_pmos w=0.5u l=0.5u
* drives one steering gate and the output stage
XINV2N OUT_HBB OUT_HB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* drives one steering gate and the output stage

* Invert VIN_OK on VDDD
XOKP VIN_OKB VIN_OK VDDD VDDD sg13_hv_pmos w=1u l=0.5u
XOKN VIN_OKB VIN_OK VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* VIN_OK moves slowly: minimum devices

* Output stage on VDDD, low while VIN_OK is low
* A VIN-domain node is undefined while VIN is below its devices' threshold, so CMP is gated by VIN_OK.
XOUTP CMP OUT_HBB OUTP VDDD sg13_hv_pmos w=2u l=0.5u
* thick oxide for the VIN-level input, wide for 1.08 V drive
XOKGATEP OUTP VIN_OKB VDDD VDDD sg13_hv_pmos w=2u l=0.5u
* in series with the output pull-up, the same size
XOUTN CMP OUT_HBB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* full VIN gate drive
XOKGATEN CMP VIN_OKB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* holds CMP low without VIN_OK

.ends ldo_pgood
