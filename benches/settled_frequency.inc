* SETTLED FREQUENCY
* Needs vi and settle_from. freq_ghz is the mean frequency of vi over 25 periods, the second run of
* 25 after settle_from, and drift_mhz is how far it moved from the first run of 25. A reading that
* moved by more than 0.5 MHz is not settled and fails the run.
meas tran t_settle_a when vi=0 rise=1 td=settle_from
meas tran t_settle_b when vi=0 rise=26 td=settle_from
meas tran t_settle_c when vi=0 rise=51 td=settle_from
let freq_early_ghz = 25e-9/(t_settle_b - t_settle_a)
let freq_ghz = 25e-9/(t_settle_c - t_settle_b)
let drift_mhz = 1e3*(freq_ghz - freq_early_ghz)
print drift_mhz
if abs(drift_mhz) > 0.5
  echo "Error: frequency not settled, it moved by $&drift_mhz MHz between two runs of 25 periods"
end
