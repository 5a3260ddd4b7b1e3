* Level shifters and VDDD detector
.subckt ldo_lvlshift BIAS_EN PD BIAS_EN_H PD_H PD_HB VIN VDDD VSS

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
XBIAS_SET BIAS_LATCH_B BIAS_EN VSS VSS sg13_hv_nmos w=4u l=0.5u
* with 1.08 V of gate drive it must beat the latch PMOS at 3.6 V
XBIAS_RESET BIAS_LATCH BIAS_EN_B VSS VSS sg13_hv_nmos w=4u l=0.5u
* same as the set side
XBIAS_LOAD BIAS_LATCH BIAS_LATCH_B VIN VIN sg13_hv_pmos w=0.3u l=2u
* weak: a fraction of the pull-down current at the slow cold corner
XBIAS_LOAD_B BIAS_LATCH_B BIAS_LATCH VIN VIN sg13_hv_pmos w=0.3u l=2u
* same as the other side
XWIRE_BIAS_LATCH BIAS_LATCH VSS cparasitic c=3f
XWIRE_BIAS_LATCH_B BIAS_LATCH_B VSS cparasitic c=3f

* Power-down latch
XPD_SET PD_LATCH_B PD VSS VSS sg13_hv_nmos w=4u l=0.5u
* with 1.08 V of gate drive it must beat the latch PMOS at 3.6 V
XPD_RESET PD_LATCH PD_B VSS VSS sg13_hv_nmos w=4u l=0.5u
* same as the set side
XPD_LOAD PD_LATCH PD_LATCH_B VIN VIN sg13_hv_pmos w=0.3u l=2u
* weak: a fraction of the pull-down current at the slow cold corner
XPD_LOAD_B PD_LATCH_B PD_LATCH VIN VIN sg13_hv_pmos w=0.3u l=2u
* same as the other side
XWIRE_PD_LATCH PD_LATCH VSS cparasitic c=3f
XWIRE_PD_LATCH_B PD_LATCH_B VSS cparasitic c=3f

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
* about 1/17 of an NBIAS unit: sinks the pull-up current once VDDD passes the trip point
XWIRE_DET DET VSS cparasitic c=3f

* Buffer detector
XDET_INV1P DET_B DET VIN VIN sg13_hv_pmos w=0.5u l=0.5u
* light load on the weak detector node
XDET_INV1N DET_B DET VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* light load on the weak detector node
XDET_INV2P FORCE DET_B VIN VIN sg13_hv_pmos w=1u l=0.5u
* drives three override gates
XDET_INV2N FORCE DET_B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* drives three override gates
XWIRE_DET_B DET_B VSS cparasitic c=3f
XWIRE_FORCE FORCE VSS cparasitic c=5f

* Override without VDDD
XBIAS_FORCE BIAS_LATCH FORCE VSS VSS sg13_hv_nmos w=1u l=0.5u
* clears the bias enable, full VIN gate drive
XPD_FORCE PD_LATCH_B FORCE VSS VSS sg13_hv_nmos w=1u l=0.5u
* sets power-down, full VIN gate drive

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
