* ------------------------------------------------------------------------------------------------
* write_margin.sp  write-margin search with the waveform of every trial, for the datasheet
* ------------------------------------------------------------------------------------------------

.param assist = {vdd <= 1.5 ? 1 : 0}
.include benches/inc/write_margin.sp

.save v(wl0)

* The search of bisect.sp destroys each trial's waveforms, so its trials are run again here and
* written out. A trial passed exactly when its level is at or above the final bisect_high, since
* every later interval lies below a passed level and above a failed one. The replay follows that
* path and writes the level and that verdict beside each waveform.
.control
if $bisect_status = 0
  set replay_low = $bisect_lo
  set replay_high = $bisect_hi
  set replay_trial = 0
  set wr_singlescale
  set wr_vecnames
  repeat $bisect_steps
    let replay_m = ($replay_low + $replay_high) / 2
    set replay_x = "$&replay_m"
    let replay_pass = replay_m ge ($bisect_high - 1e-9)
    set replay_verdict = "$&replay_pass"
    let replay_count = $replay_trial + 1
    set replay_trial = "$&replay_count"

    alter $bisect_source dc = $replay_x
    tran $bisect_tran

    let qb = v(xarr.xrow0.qb)
    let wl = v(wl0)
    let vdda = v(vdda)
    let wl_rise = 0 * time + $replay_x
    let passed = 0 * time + $replay_verdict
    wrdata trial_{$replay_trial}.dat qb wl vdda wl_rise passed

    if $replay_verdict = 1
      set replay_high = $replay_x
    else
      set replay_low = $replay_x
    end
    destroy all
  end
end
.endc

.end
