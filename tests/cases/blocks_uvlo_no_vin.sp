* uvlo measurement, supply source missing

* Draw from a supply named VSUPPLY

* Ramp VIN as the bench does, with VDDD at 1.2 V from the start
VSUPPLY vin 0 pwl(0 0 100u 2.45 1100u 2.7 1150u 3.3 1250u 3.3 1300u 2.5 2100u 2.3 2150u 2.2 2250u 2.2
+ 2252u 3.3 2350u 3.3 2352u 2.0 2400u 2.0)
VIN_NOREF vin_noref 0 pwl(0 0 100u 2.45 1100u 2.7 1150u 3.3 1250u 3.3 1300u 2.5 2100u 2.3 2150u 2.2 2250u 2.2
+ 2252u 3.3 2350u 3.3 2352u 2.0 2400u 2.0)
VDDD vddd 0 1.2
VDDD_UVLO vddd_uvlo 0 1.2

* Draw 0.35 uA released and 0.24 uA locked out from VIN, 0.23 uA without VREF, 11 and 0.2 nA from VDDD
IDRAW vin 0 pwl(0 20u 1199u 20u 1200u 0.35u 1250u 0.35u 1251u 20u 2199u 20u 2200u 0.24u 2250u 0.24u 2251u 20u 2400u 20u)
IDRAW_NOREF vin_noref 0 pwl(0 20u 1199u 20u 1200u 0.23u 1250u 0.23u 1251u 20u 2400u 20u)
IDRAW_VDDD vddd_uvlo 0 pwl(0 5u 1199u 5u 1200u 11n 1250u 11n 1251u 5u 2199u 5u 2200u 0.2n 2250u 0.2n 2251u 5u 2400u 5u)

* Raise VIN_OK through 0.6 V at 500 us (VIN 2.55 V) and drop it at 1700 us (VIN 2.40 V), then
* 3.0 us and 1.0 us after VIN passes those levels on the steps
* Bump it to 0.3 and 0.2 V below 2.35 V (the larger first), to 0.5 V above 2.35 V and to 0.8 V
* after the steps begin
VOK vin_ok 0 pwl(0 0 49u 0 50u 0.3 51u 0 299u 0 300u 0.5 301u 0 490u 0 510u 1.2 1690u 1.2 1710u 0 1999u 0 2000u 0.2 2001u 0 2252.63636u 0 2254.63636u 1.2 2351.384615u 1.2 2353.384615u 0 2380u 0 2381u 0.8 2382u 0 2400u 0)

* Bump VIN_OK without VREF to 0.25 and 0.1 V (the larger first)
VOK_NOREF vin_ok_noref 0 pwl(0 0 699u 0 700u 0.25 701u 0 1799u 0 1800u 0.1 1801u 0 2400u 0)

* Hold the outputs at their states, with two bumps inside and one larger outside each window
VBIAS_EN_H bias_en_h 0 pwl(0 0 1100u 0 1101u 3.3 1149u 3.3 1150u 2.0 1151u 3.3 1209u 3.3 1210u 3.25 1211u 3.3 1239u 3.3 1240u 3.28 1241u 3.3 1800u 3.3 1801u 0 2149u 0 2150u 1.0 2151u 0 2209u 0 2210u 0.05 2211u 0 2239u 0 2240u 0.03 2241u 0 2400u 0)
VPD_H pd_h 0 pwl(0 2.2 1100u 2.2 1101u 0 1209u 0 1210u 0.04 1211u 0 1239u 0 1240u 0.02 1241u 0 1259u 0 1260u 1.0 1261u 0 1800u 0 1801u 2.2 2189u 2.2 2190u 1.0 2191u 2.2 2209u 2.2 2210u 2.15 2211u 2.2 2239u 2.2 2240u 2.18 2241u 2.2 2400u 2.2)
VPD_HB pd_hb 0 pwl(0 0 1100u 0 1101u 3.3 1800u 3.3 1801u 0 2189u 0 2190u 1.0 2191u 0 2209u 0 2210u 0.07 2211u 0 2239u 0 2240u 0.04 2241u 0 2400u 0)

* Run only, leaving the measurement to the test
* The test places the .control lines of benches/blocks/uvlo.sp after the tran line below.
.control
* Stop at 2400 us as the bench does
tran 0.1u 2400u 0 0.5u
.endc

.end
