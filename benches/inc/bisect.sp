* ------------------------------------------------------------------------------------------------
* bisect.sp  threshold search over whole transients
* ------------------------------------------------------------------------------------------------

.control

* ------------------------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------------------------
* The deck sets bisect_param or bisect_source, bisect_lo, bisect_hi, bisect_steps, bisect_tran,
* bisect_tstop, bisect_node, bisect_supply, bisect_fraction, bisect_figure, bisect_gain and
* bisect_ref. A trial sets the deck parameter bisect_param and reloads the circuit, or, with
* bisect_source, sets the DC value of that voltage source in place, which saves the reload of
* every instance's mismatch parameters (about 1 s a trial on the column). A run
* passes when bisect_node ends above bisect_fraction of bisect_supply, and passes above the
* threshold x. The figure is bisect_gain * (x - bisect_ref * supply), with x taken midway in the
* last interval. The ends of the range are not simulated: a search that never passes, or never
* fails, has its threshold outside the range (or within one last interval of its end). With
* bisect_bound set, no pass prints the figure at bisect_hi as a bound. Any other failure prints no
* figure and quits with 1 (code 1 settings, 2 simulation, 3 no pass, 4 no failure).
*
* Three settings are optional. With bisect_probe and bisect_probe_at, each trial also measures that
* node at that time, and the figure takes the node's mean over the last passing and the last failing
* trial in place of x, so a search over a source in arbitrary units reports a measured level. With
* bisect_guard_node, bisect_guard_at and bisect_guard_high (1 or 0), a trial whose guard node is not
* on that side of bisect_fraction of the supply at that time is a failed simulation (code 2), which
* catches a set-up cycle that went the wrong way. With bisect_also_node, bisect_also_at and
* bisect_also_high, a trial passes only if that node is also on that side at that time, so a
* trial of two writes passes only when the first write took as well. Such a trial stops at that
* time and resumes only if the node is on its side, and it takes no probe or guard.
set bisect_status = 0
let bisect_sentinel = -1e30

let bisect_a = bisect_sentinel
let bisect_a = $bisect_lo + 0
let bisect_b = bisect_sentinel
let bisect_b = $bisect_hi + 0
let bisect_n = bisect_sentinel
let bisect_n = $bisect_steps + 0
let bisect_k = bisect_sentinel
let bisect_k = $bisect_fraction + 0
let bisect_g = bisect_sentinel
let bisect_g = $bisect_gain + 0
let bisect_r = bisect_sentinel
let bisect_r = $bisect_ref + 0
let bisect_t = bisect_sentinel
let bisect_t = $bisect_tstop + 0
let bisect_bad = (bisect_a = bisect_sentinel) + (bisect_b = bisect_sentinel) + (bisect_n = bisect_sentinel) + (bisect_k = bisect_sentinel) + (bisect_g = bisect_sentinel) + (bisect_r = bisect_sentinel) + (bisect_t = bisect_sentinel)
if bisect_bad gt 0
  set bisect_status = 1
else
  if bisect_b le bisect_a
    set bisect_status = 1
  end
  if bisect_n lt 1
    set bisect_status = 1
  end
end
if $?bisect_param = 0
  if $?bisect_source = 0
    set bisect_status = 1
  end
end
if $?bisect_node = 0
  set bisect_status = 1
end
if $?bisect_supply = 0
  set bisect_status = 1
end
if $?bisect_tran = 0
  set bisect_status = 1
end
if $?bisect_figure = 0
  set bisect_status = 1
end

* optional probe and guard
set bisect_use_probe = 0
if $?bisect_probe
  set bisect_use_probe = 1
  let bisect_pt = bisect_sentinel
  let bisect_pt = $bisect_probe_at + 0
  if bisect_pt = bisect_sentinel
    set bisect_status = 1
  else
    let bisect_bad = (bisect_pt le 0) + (bisect_pt ge bisect_t)
    if bisect_bad gt 0
      set bisect_status = 1
    end
  end
  if $?bisect_bound
    set bisect_status = 1
  end
end
set bisect_use_guard = 0
if $?bisect_guard_node
  set bisect_use_guard = 1
  let bisect_gt = bisect_sentinel
  let bisect_gt = $bisect_guard_at + 0
  let bisect_gh = bisect_sentinel
  let bisect_gh = $bisect_guard_high + 0
  if bisect_gt = bisect_sentinel
    set bisect_status = 1
  else
    let bisect_bad = (bisect_gt le 0) + (bisect_gt ge bisect_t)
    if bisect_bad gt 0
      set bisect_status = 1
    end
  end
  if bisect_gh = bisect_sentinel
    set bisect_status = 1
  else
    let bisect_bad = (bisect_gh ne 0) * (bisect_gh ne 1)
    if bisect_bad gt 0
      set bisect_status = 1
    end
  end
end
set bisect_use_also = 0
if $?bisect_also_node
  set bisect_use_also = 1
  if $bisect_use_probe = 1
    set bisect_status = 1
  end
  if $bisect_use_guard = 1
    set bisect_status = 1
  end
  let bisect_at = bisect_sentinel
  let bisect_at = $bisect_also_at + 0
  let bisect_ah = bisect_sentinel
  let bisect_ah = $bisect_also_high + 0
  if bisect_at = bisect_sentinel
    set bisect_status = 1
  else
    let bisect_bad = (bisect_at le 0) + (bisect_at ge bisect_t)
    if bisect_bad gt 0
      set bisect_status = 1
    end
  end
  if bisect_ah = bisect_sentinel
    set bisect_status = 1
  else
    let bisect_bad = (bisect_ah ne 0) * (bisect_ah ne 1)
    if bisect_bad gt 0
      set bisect_status = 1
    end
  end
end
set bisect_probe_low = 0
set bisect_probe_high = 0

set bisect_low = "$&bisect_a"
set bisect_high = "$&bisect_b"
set bisect_count = "$&bisect_n"
set bisect_share = "$&bisect_k"
set bisect_gain_v = "$&bisect_g"
set bisect_ref_v = "$&bisect_r"
set bisect_end = "$&bisect_t"
set bisect_vsup = 0

* ------------------------------------------------------------------------------------------------
* Trials: the halvings
* ------------------------------------------------------------------------------------------------
set bisect_trial_count = "$&bisect_n"
set bisect_passes = 0
set bisect_fails = 0
if $bisect_status = 0
  repeat $bisect_trial_count
    if $bisect_status = 0
      let bisect_m = ($bisect_low + $bisect_high) / 2
      set bisect_x = "$&bisect_m"

      if $?bisect_source
        alter $bisect_source dc = $bisect_x
      else
        alterparam $bisect_param = $bisect_x
        reset
      end
      if $bisect_use_also = 1
        stop when time > $bisect_also_at
      end
      tran $bisect_tran

      * the first check at its time, where a trial that fails it ends
      set bisect_cut = 0
      let bisect_also_side = 1
      if $bisect_use_also = 1
        let bisect_also = bisect_sentinel
        let bisect_i = vecmax((time le $bisect_also_at) * vector(length(time)))
        let bisect_also = v($bisect_also_node)[bisect_i] + (v($bisect_also_node)[bisect_i + 1] - v($bisect_also_node)[bisect_i]) * ($bisect_also_at - time[bisect_i]) / (time[bisect_i + 1] - time[bisect_i])
        let bisect_sup = bisect_sentinel
        let bisect_sup = v($bisect_supply)[length(v($bisect_supply)) - 1]
        let bisect_also_side = (bisect_also gt $bisect_share * bisect_sup) = $bisect_also_high
        delete all
        if (bisect_also = bisect_sentinel) or (bisect_sup = bisect_sentinel)
          set bisect_status = 2
        else
          if bisect_also_side = 1
            resume
          else
            set bisect_cut = 1
          end
        end
      end

      * judge the run, or mark it failed if it stopped early or lacks a node
      let bisect_last = bisect_sentinel
      let bisect_last = v($bisect_node)[length(v($bisect_node)) - 1]
      let bisect_sup = bisect_sentinel
      let bisect_sup = v($bisect_supply)[length(v($bisect_supply)) - 1]
      let bisect_stop = bisect_sentinel
      let bisect_stop = time[length(time) - 1]
      let bisect_bad = (bisect_last = bisect_sentinel) + (bisect_sup = bisect_sentinel) + (bisect_stop lt 0.999 * $bisect_end) * ($bisect_cut = 0) + ($bisect_status ne 0)

      * probe and guard, interpolated between the time points either side (meas would print them)
      let bisect_probed = bisect_sentinel
      if $bisect_use_probe = 1
        let bisect_i = vecmax((time le $bisect_probe_at) * vector(length(time)))
        let bisect_probed = v($bisect_probe)[bisect_i] + (v($bisect_probe)[bisect_i + 1] - v($bisect_probe)[bisect_i]) * ($bisect_probe_at - time[bisect_i]) / (time[bisect_i + 1] - time[bisect_i])
        let bisect_bad = bisect_bad + (bisect_probed = bisect_sentinel)
      end
      if $bisect_use_guard = 1
        let bisect_guarded = bisect_sentinel
        let bisect_i = vecmax((time le $bisect_guard_at) * vector(length(time)))
        let bisect_guarded = v($bisect_guard_node)[bisect_i] + (v($bisect_guard_node)[bisect_i + 1] - v($bisect_guard_node)[bisect_i]) * ($bisect_guard_at - time[bisect_i]) / (time[bisect_i + 1] - time[bisect_i])
        let bisect_guard_side = bisect_guarded gt $bisect_share * bisect_sup
        let bisect_bad = bisect_bad + (bisect_guarded = bisect_sentinel) + (bisect_guard_side ne $bisect_guard_high)
      end
      if bisect_bad gt 0
        set bisect_status = 2
      else
        set bisect_vsup = "$&bisect_sup"
        let bisect_pass = (bisect_last gt $bisect_share * bisect_sup) * bisect_also_side
        if bisect_pass = 1
          set bisect_high = $bisect_x
          set bisect_probe_high = "$&bisect_probed"
          let bisect_count_v = $bisect_passes + 1
          set bisect_passes = "$&bisect_count_v"
        else
          set bisect_low = $bisect_x
          set bisect_probe_low = "$&bisect_probed"
          let bisect_count_v = $bisect_fails + 1
          set bisect_fails = "$&bisect_count_v"
        end
      end
      destroy all
    end
  end
end
if $bisect_status = 0
  if $bisect_passes = 0
    set bisect_status = 3
  else
    if $bisect_fails = 0
      set bisect_status = 4
    end
  end
end

* ------------------------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------------------------
if $bisect_status = 0
  if $bisect_use_probe = 1
    let bisect_fig = $bisect_gain_v * (($bisect_probe_low + $bisect_probe_high) / 2 - $bisect_ref_v * $bisect_vsup)
    echo "bisect: $bisect_probe at $bisect_probe_low for $bisect_low (failed), $bisect_probe_high for $bisect_high (passed)"
  else
    let bisect_fig = $bisect_gain_v * (($bisect_low + $bisect_high) / 2 - $bisect_ref_v * $bisect_vsup)
  end
  echo "$bisect_figure = $&bisect_fig"
else
  if $bisect_status = 3
    if $?bisect_bound
      let bisect_fig = $bisect_gain_v * ($bisect_high - $bisect_ref_v * $bisect_vsup)
      echo "$bisect_figure = $&bisect_fig"
      echo "bisect: no pass up to $bisect_high, the figure is a bound"
    else
      echo "bisect: no pass up to $bisect_high"
      quit 1
    end
  else
    echo "bisect: search failed, code $bisect_status"
    quit 1
  end
end

.endc
