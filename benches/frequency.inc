* OSCILLATION FREQUENCY
* Needs vi, sequence_from and t_first from the sequence check. freq_ghz is the mean over the 25
* periods of vi that follow t_first.
meas tran t_last when vi=0 rise=26 td=sequence_from
let freq_ghz = 25e-9/(t_last - t_first)
