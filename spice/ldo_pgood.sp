* Power-good comparator
.subckt ldo_pgood PGR PGF VREF NBIAS BIAS_EN_H CMP VIN VDDD VSS

* Tail
XTAIL1 TAIL NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
* NBIAS unit: 500 nA
XTAIL2 TAIL NBIAS VSS VSS sg13_hv_nmos w=2u l=4u
* NBIAS unit: 500 nA
XWIRE_TAIL TAIL VSS cparasitic c=5f

* Steer tail to one pair
* The tail is steered instead of switching the taps, so no tap is ever left floating and the decision
* feeds back through the steering switches without a dead band.
XSTEER_RISE SOURCE_RISE OUT_HBB TAIL VSS sg13_hv_nmos w=2u l=0.5u
* millivolts of drop at 1 uA
XSTEER_FALL SOURCE_FALL OUT_HB TAIL VSS sg13_hv_nmos w=2u l=0.5u
* millivolts of drop at 1 uA
XWIRE_SOURCE_RISE SOURCE_RISE VSS cparasitic c=3f
XWIRE_SOURCE_FALL SOURCE_FALL VSS cparasitic c=3f

* Rising threshold pair
XREF_RISE MIRROR VREF SOURCE_RISE VSS sg13_hv_nmos w=4u l=2u
* weak inversion at 500 nA, 8 um2 for a few mV of offset
XSENSE_RISE OUT_H PGR SOURCE_RISE VSS sg13_hv_nmos w=4u l=2u
* matches its reference device

* Falling threshold pair
XREF_FALL MIRROR VREF SOURCE_FALL VSS sg13_hv_nmos w=4u l=2u
* weak inversion at 500 nA, 8 um2 for a few mV of offset
XSENSE_FALL OUT_H PGF SOURCE_FALL VSS sg13_hv_nmos w=4u l=2u
* matches its reference device

* Mirror load
XMIRROR_DIODE MIRROR MIRROR VIN VIN sg13_hv_pmos w=1u l=4u
* long for gain and matching, about 0.9 V source-gate at 500 nA
XMIRROR_OUT OUT_H MIRROR VIN VIN sg13_hv_pmos w=1u l=4u
* matches the diode
XWIRE_MIRROR MIRROR VSS cparasitic c=5f
XWIRE_OUT_H OUT_H VSS cparasitic c=8f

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
XWIRE_OUT_HB OUT_HB VSS cparasitic c=5f
XWIRE_OUT_HBB OUT_HBB VSS cparasitic c=5f

* Output stage on VDDD
XOUTP CMP OUT_HBB VDDD VDDD sg13_hv_pmos w=2u l=0.5u
* thick oxide for the VIN-level input, wide for 1.08 V drive
XOUTN CMP OUT_HBB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* full VIN gate drive
XWIRE_CMP CMP VSS cparasitic c=5f

.ends ldo_pgood
