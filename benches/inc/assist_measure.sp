* ------------------------------------------------------------------------------------------------
* assist_measure.sp  assist limits and unselected cells over the writes
* ------------------------------------------------------------------------------------------------

* Either bitline may be the written-0 one, and the lower of the two at each time point is taken.
* An unselected cell is kept when it ends on the side that it started on. A missing node prints no
* figure and quits with 1.

.control

let assist_sentinel = -1e30

* lowest bitline at each time point, and the line that reached the lowest level
let assist_low = assist_sentinel
let assist_low = (v(bl) lt v(blb)) * v(bl) + (v(bl) ge v(blb)) * v(blb)
let assist_wl_bl = assist_sentinel
let assist_wl_bl = vecmax(v(wl0) - assist_low)
let assist_bl_min = assist_sentinel
let assist_bl_min = vecmin(assist_low)
let assist_on_blb = vecmin(v(blb)) lt vecmin(v(bl))
let assist_wl_bl_on_blb = vecmax(v(wl0) - v(blb)) gt vecmax(v(wl0) - v(bl))
let assist_nbl_min = assist_sentinel
let assist_nbl_min = vecmin(v(xcol.xwd_nbl))

* unselected cells on the side that they started on
let assist_kept = 0
let assist_missing = 0
foreach assist_row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set assist_cell = ( xarr.xrow $assist_row )
  let assist_q = assist_sentinel
  let assist_q = v($assist_cell[1]$assist_cell[2].q)
  let assist_qb = assist_sentinel
  let assist_qb = v($assist_cell[1]$assist_cell[2].qb)
  if (length(assist_q) lt 2) or (length(assist_qb) lt 2)
    let assist_missing = assist_missing + 1
  else
    let assist_start = assist_q[0] gt assist_qb[0]
    let assist_end = assist_q[length(assist_q) - 1] gt assist_qb[length(assist_qb) - 1]
    let assist_kept = assist_kept + (assist_start = assist_end)
  end
end

let assist_bad = (assist_wl_bl = assist_sentinel) + (assist_bl_min = assist_sentinel) + (assist_nbl_min = assist_sentinel) + assist_missing
if assist_bad gt 0
  echo "assist: missing nodes, no figures"
  quit 1
end
if assist_on_blb
  echo "assist: lowest bitline BLB"
else
  echo "assist: lowest bitline BL"
end
if assist_wl_bl_on_blb
  echo "assist: highest word line over bitline on BLB"
else
  echo "assist: highest word line over bitline on BL"
end
echo "wl_minus_bl_v = $&assist_wl_bl"
echo "bl_min_v = $&assist_bl_min"
echo "nbl_min_v = $&assist_nbl_min"
echo "unselected_kept = $&assist_kept"

.endc
