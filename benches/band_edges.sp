Kokvane tuning voltages of the band edges at mid code
.include ../blocks/coil.sp
.include ../blocks/kokvane.sp
.include rig.inc

* Each reading is the tune bench's: enabled from the operating point, the settled frequency read
* from 15 ns, the step capped at 1 ps. band_search.inc finds the vtune that gives 4.8 GHz and the
* one that gives 5.0 GHz to within 0.5 MHz. `make band` runs this at each corner and writes
* benches/band_edges.toml.
.param vtune_v=0.1 code=32 round_on=0 kick=1 t_en=0 t_strobe=1 en_dc=1
.tran 2p 27n 0 1p

.control
save v(tank_ip) v(tank_in) v(tank_qp) v(tank_qn)
set band_stage = 0
set band_done = 0
set next_v = 0.1
while $band_done = 0
  alterparam vtune_v = $next_v
  reset
  run
  let sequence_from = 15n
  .include sequence.inc
  let settle_from = 15n
  .include settled_frequency.inc
  set read_f = "$&freq_ghz"
  destroy all
  .include band_search.inc
end
.endc
.end
