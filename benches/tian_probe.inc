* Tian loop probe
* Include once after the circuit; the deck must provide nodes VOUT (pass drain with its load) and VSENSE (divider top and C_HP), joined by nothing else, and holds no analysis of its own.

* Break the loop between VOUT and VSENSE
Vinj VOUT VSENSE dc 0 ac 1
Iinj 0 VOUT dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Run voltage injection
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 40 10 1g
wrdata tian_v.dat v(vout) v(vsense) i(vinj)

* Run current injection
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10 1g
wrdata tian_i.dat v(vout) v(vsense) i(vinj)
.endc
