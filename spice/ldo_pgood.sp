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

* Rising threshold pair, halves cross-coupled in the layout
XREF_RISE1 MIRROR VREF SOURCE_RISE VSS sg13_hv_nmos w=2u l=2u
XREF_RISE2 MIRROR VREF SOURCE_RISE VSS sg13_hv_nmos w=2u l=2u
* weak inversion at 500 nA, 8 um2 for a few mV of offset
XSENSE_RISE1 OUT_H PGR SOURCE_RISE VSS sg13_hv_nmos w=2u l=2u
XSENSE_RISE2 OUT_H PGR SOURCE_RISE VSS sg13_hv_nmos w=2u l=2u
* matches its reference device

* Falling threshold pair, halves cross-coupled in the layout
XREF_FALL1 MIRROR VREF SOURCE_FALL VSS sg13_hv_nmos w=2u l=2u
XREF_FALL2 MIRROR VREF SOURCE_FALL VSS sg13_hv_nmos w=2u l=2u
* weak inversion at 500 nA, 8 um2 for a few mV of offset
XSENSE_FALL1 OUT_H PGF SOURCE_FALL VSS sg13_hv_nmos w=2u l=2u
XSENSE_FALL2 OUT_H PGF SOURCE_FALL VSS sg13_hv_nmos w=2u l=2u
* matches its reference device

* Mirror load
XMIRROR_DIODE MIRROR MIRROR VIN VIN sg13_hv_pmos w=1u l=4u
* long for gain and matching, about 0.9 V source-gate at 500 nA
XMIRROR_OUT OUT_H MIRROR VIN VIN sg13_hv_pmos w=1u l=4u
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
