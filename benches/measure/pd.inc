* power-down measurements

* end of the run, on which every figure rests
.meas tran run_end find i(vina) at=20u
.meas tran ipd_avg avg i(vina) from=15u to=20u
.meas tran ipd_ua param='-ipd_avg*1e6 + 0*run_end'
.meas tran ipd_noddd_avg avg i(vinb) from=15u to=20u
.meas tran ipd_noddd_ua param='-ipd_noddd_avg*1e6 + 0*run_end'
.meas tran vout_pd_max max v(vout) from=15u to=20u
.meas tran vout_pd_v param='vout_pd_max + 0*run_end'
