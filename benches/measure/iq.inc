* iq measurement

* average over the last 20 us, after the soft start
.meas tran run_end find i(vin) at=80u
.meas tran iin_avg avg i(vin) from=60u to=80u
.meas tran iq_ua param='(-iin_avg - iload)*1e6 + 0*run_end'
