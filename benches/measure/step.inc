* step measurements

* end of the run, on which every figure rests, so that a short run prints no figure
.meas tran run_end find v(vout) at=100u

* undershoot on the rising load
.meas tran vout_before avg v(vout) from=15u to=20u
.meas tran vout_low min v(vout) from=20u to=60u
.meas tran undershoot_mv param='(vout_before - vout_low)*1000 + 0*run_end'

* overshoot on the release
.meas tran vout_after avg v(vout) from=95u to=100u
.meas tran vout_high max v(vout) from=60u to=100u
.meas tran release_overshoot_mv param='(vout_high - vout_after)*1000 + 0*run_end'

* comparator output, which PGOOD follows in GOOD
.meas tran cmp_low min v(cmp) from=15u to=100u
.meas tran cmp_min_v param='cmp_low + 0*run_end'
