* BAND EDGE SEARCH, ONE STEP
* Include once after each frequency reading, inside a loop that runs while band_done is 0. Before
* the first reading, set band_stage = 0 and next_v = 0.1. Each step takes read_f, the settled
* frequency in GHz at next_v, and sets next_v to the tuning voltage to read next.
*
* The first two readings are the ends of the tuning range, 0.1 and 1.1 V. Then the vtune of the
* 4.8 GHz edge, and after it that of the 5.0 GHz edge, is found by regula falsi with the Illinois
* step (when the same end of the bracket is replaced twice running, the other end's distance from
* the target is halved), to within 0.5 MHz, in at most 12 readings an edge. Every reading also
* tightens both edges' brackets, so the second search starts from what the first one read. The
* frequency must rise with vtune. Each reading prints "band_point VTUNE GHZ" and each edge
* "band_edge TARGET VTUNE GHZ".

echo "band_point $next_v $read_f"
let band_read_ok = 1

if $band_stage = 1
  * the high end: both edges must lie inside the range
  set top_f = $read_f
  let outside = ($low_f ge 4.8) or ($top_f le 5.0)
  if outside
    echo "Error: 4.8 to 5.0 GHz is not inside $low_f to $top_f GHz, the tuning range at this corner"
    set band_done = 1
    let band_read_ok = 0
  end
  set below48_v = 0.1
  set below48_f = $low_f
  set above48_v = 1.1
  set above48_f = $top_f
  set below50_v = 0.1
  set below50_f = $low_f
  set above50_v = 1.1
  set above50_f = $top_f
end
if $band_stage = 0
  set low_f = $read_f
  set next_v = 1.1
  set band_stage = 1
  let band_read_ok = 0
end

if $band_stage ge 2
  * both brackets take the reading
  let tighter = ($read_f lt 4.8) and ($next_v gt $below48_v)
  if tighter
    set below48_v = $next_v
    set below48_f = $read_f
  end
  let tighter = ($read_f gt 4.8) and ($next_v lt $above48_v)
  if tighter
    set above48_v = $next_v
    set above48_f = $read_f
  end
  let tighter = ($read_f lt 5.0) and ($next_v gt $below50_v)
  if tighter
    set below50_v = $next_v
    set below50_f = $read_f
  end
  let tighter = ($read_f gt 5.0) and ($next_v lt $above50_v)
  if tighter
    set above50_v = $next_v
    set above50_f = $read_f
  end

  let band_miss_mhz = 1e3 * ($read_f - $band_target)
  if abs(band_miss_mhz) lt 0.5
    echo "band_edge $band_target $next_v $read_f"
    if $band_stage = 3
      set band_done = 1
      let band_read_ok = 0
    end
    if $band_stage = 2
      set band_stage = 1
    end
  else
    * the Illinois step inside this edge's own bracket
    if band_miss_mhz lt 0
      set band_a = $next_v
      set band_fa = $read_f
      if $band_replaced = 1
        let band_fb = $band_target + ($band_fb - $band_target) / 2
        set band_fb = "$&band_fb"
      end
      set band_replaced = 1
    else
      set band_b = $next_v
      set band_fb = $read_f
      if $band_replaced = 2
        let band_fa = $band_target + ($band_fa - $band_target) / 2
        set band_fa = "$&band_fa"
      end
      set band_replaced = 2
    end
    let band_count = $band_count + 1
    set band_count = "$&band_count"
    if $band_count ge 12
      echo "Error: no vtune within 0.5 MHz of $band_target GHz after 12 readings"
      set band_done = 1
      let band_read_ok = 0
    end
  end
end

* a new edge starts from its bracket: the 4.8 GHz edge after the ends, the 5.0 GHz edge after it
if band_read_ok
  if $band_stage = 1
    if $?band_target
      set band_target = 5.0
      set band_a = $below50_v
      set band_fa = $below50_f
      set band_b = $above50_v
      set band_fb = $above50_f
      set band_stage = 3
    else
      set band_target = 4.8
      set band_a = $below48_v
      set band_fa = $below48_f
      set band_b = $above48_v
      set band_fb = $above48_f
      set band_stage = 2
    end
    set band_replaced = 0
    set band_count = 0
  end
  let next_v = ($band_a * ($band_fb - $band_target) - $band_b * ($band_fa - $band_target)) / (($band_fb - $band_target) - ($band_fa - $band_target))
  set next_v = "$&next_v"
end
