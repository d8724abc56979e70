* ------------------------------------------------------------------------------------------------
* read_kept_measure.sp  accessed cells and high bitlines after a read
* ------------------------------------------------------------------------------------------------

* The deck sets, before this file, the word line (kept_word_line), the supply node (kept_supply),
* the margin on the stored difference as a fraction of VDD (kept_margin), and three lists with one
* entry for each accessed cell: its high node (kept_high), its low node (kept_low) and the bitline
* that stays high (kept_bitline). A missing node or setting prints no figure and quits with 1.

.control

let kept_sentinel = -1e30
let kept_bad = 0

* settings
if $?kept_word_line = 0
  let kept_bad = kept_bad + 1
end
if $?kept_supply = 0
  let kept_bad = kept_bad + 1
end
if $?kept_margin = 0
  let kept_bad = kept_bad + 1
end
if ($?kept_high = 0) or ($?kept_low = 0) or ($?kept_bitline = 0)
  let kept_bad = kept_bad + 1
end
if kept_bad gt 0
  echo "read_kept: a setting is missing, no figures"
  quit 1
end
let kept_cases = $#kept_high
if (kept_cases = 0) or ($#kept_low ne kept_cases) or ($#kept_bitline ne kept_cases)
  echo "read_kept: the node lists differ in length, no figures"
  quit 1
end

* supply and word line window
let kept_vdd = kept_sentinel
let kept_vdd = v($kept_supply)[0]
let kept_half = kept_vdd / 2
let kept_open = kept_sentinel
meas tran kept_open when v($kept_word_line)=$&kept_half rise=1
let kept_shut = kept_sentinel
meas tran kept_shut when v($kept_word_line)=$&kept_half fall=1
if (kept_vdd = kept_sentinel) or (kept_open = kept_sentinel) or (kept_shut = kept_sentinel)
  echo "read_kept: no supply or word line pulse, no figures"
  quit 1
end
let kept_threshold = kept_sentinel
let kept_threshold = $kept_margin * kept_vdd
if (kept_threshold le 0) or (kept_threshold ge kept_vdd)
  echo "read_kept: the margin is not a fraction of VDD, no figures"
  quit 1
end
let kept_end = length(time) - 1

* each accessed cell, worst taken over all
let kept_all = 1
let kept_depth = 0
let kept_q_min = 0
* The index has no underscore, because ngspice stops the name of $& at one inside brackets
let keptentry = 1
while keptentry le kept_cases
  set kept_high_node = $kept_high[$&keptentry]
  set kept_low_node = $kept_low[$&keptentry]
  set kept_line_node = $kept_bitline[$&keptentry]

  let kept_line_low = kept_sentinel
  meas tran kept_line_low min v($kept_line_node) from=$&kept_open to=$&kept_shut
  let kept_high_low = kept_sentinel
  meas tran kept_high_low min v($kept_high_node) from=$&kept_open
  let kept_high_end = kept_sentinel
  let kept_high_end = v($kept_high_node)[$&kept_end]
  let kept_low_end = kept_sentinel
  let kept_low_end = v($kept_low_node)[$&kept_end]

  if (kept_line_low = kept_sentinel) or (kept_high_low = kept_sentinel) or (kept_high_end = kept_sentinel) or (kept_low_end = kept_sentinel)
    let kept_bad = kept_bad + 1
  else
    let kept_all = kept_all * ((kept_high_end - kept_low_end) gt kept_threshold)
    if (keptentry = 1) or ((kept_vdd - kept_line_low) gt kept_depth)
      let kept_depth = kept_vdd - kept_line_low
    end
    if (keptentry = 1) or (kept_high_low lt kept_q_min)
      let kept_q_min = kept_high_low
    end
  end
  let keptentry = keptentry + 1
end

if kept_bad gt 0
  echo "read_kept: missing nodes, no figures"
  quit 1
end
echo "read_kept = $&kept_all"
echo "kick_depth_v = $&kept_depth"
echo "q_min_v = $&kept_q_min"

.endc
