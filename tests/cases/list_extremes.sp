Largest and smallest of a list
v_one one 0 1
r_one one 0 1k

.control
op
set values = ( 3 -1 7 2 )
.include ../../benches/list_extremes.inc
print list_max list_min list_count
.endc
.end
