* START-UP TIME
* Needs vi, v(en), final_from and final_to from this run. t90_run_ns runs from en's midpoint to
* the first time vi reaches 90% of its peak in the final window, and joins the list t90_values.
meas tran en_top max v(en)
let en_half = 0.5*en_top
meas tran enable_at when v(en)=en_half rise=1
meas tran a_final max vi from=final_from to=final_to
let a_90 = 0.9*a_final
meas tran t_90 when vi=a_90 cross=1 td=enable_at
let t90_run_ns = (t_90 - enable_at)*1e9
set t90_values = ( $t90_values $&t90_run_ns )

* SETTLED AMPLITUDE
* A peak still growing in the final window would read t90 short, so the window before it must
* already reach 99% of it.
let before_from = 2*final_from - final_to
meas tran a_before max vi from=before_from to=final_from
if a_before < 0.99*a_final
  echo "Error: the amplitude still grows in the final window, so t90 would read short"
end
