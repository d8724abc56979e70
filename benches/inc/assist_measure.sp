* ------------------------------------------------------------------------------------------------
* assist_measure.sp  assist limits and unselected cells after a write
* ------------------------------------------------------------------------------------------------

* The unselected cells xarr.xrow1 to xarr.xrow15 start with Q high. A missing node prints no
* figure and quits with 1.

.control

let assist_sentinel = -1e30

* lowest bitline at each time point
let assist_low = assist_sentinel
let assist_low = (v(bl) lt v(blb)) * v(bl) + (v(bl) ge v(blb)) * v(blb)
let assist_wl_bl = assist_sentinel
let assist_wl_bl = vecmax(v(wl0) - assist_low)
let assist_bl_min = assist_sentinel
let assist_bl_min = vecmin(v(bl))
let assist_nbl_min = assist_sentinel
let assist_nbl_min = vecmin(v(xcol.xwd_nbl))

* unselected cells still holding Q high
let assist_kept = 0
let assist_missing = 0
foreach assist_row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set assist_cell = ( xarr.xrow $assist_row )
  let assist_q = assist_sentinel
  let assist_q = v($assist_cell[1]$assist_cell[2].q)[length(v($assist_cell[1]$assist_cell[2].q)) - 1]
  let assist_qb = assist_sentinel
  let assist_qb = v($assist_cell[1]$assist_cell[2].qb)[length(v($assist_cell[1]$assist_cell[2].qb)) - 1]
  if (assist_q = assist_sentinel) or (assist_qb = assist_sentinel)
    let assist_missing = assist_missing + 1
  else
    let assist_kept = assist_kept + (assist_q gt assist_qb)
  end
end

let assist_bad = (assist_wl_bl = assist_sentinel) + (assist_bl_min = assist_sentinel) + (assist_nbl_min = assist_sentinel) + assist_missing
if assist_bad gt 0
  echo "assist: missing nodes, no figures"
  quit 1
end
echo "wl_minus_bl_v = $&assist_wl_bl"
echo "bl_min_v = $&assist_bl_min"
echo "nbl_min_v = $&assist_nbl_min"
echo "unselected_kept = $&assist_kept"

.endc
