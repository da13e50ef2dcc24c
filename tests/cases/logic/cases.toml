# Controller bench cases, each one ngspice run of the loop model with the RTL.
# Band frequencies at mid-window follow the plan's tuning table: 18.39 GHz at
# band 0 plus 0.2 GHz a band, Kvco 1.45 GHz/V, plus fshift_mhz.
# Times are in microseconds from the start of the run. One divider step in a 10 us
# bin moves the measured div_out frequency by about 5 ppm; one count is about 490 ppm.

# Cold start on each channel: search, amplitude, trim, Acquire, Locked
[[case]]
name = "cold_27"
about = "cold start at N = 27: band 5 (19.39 GHz) is nearer 19.44 GHz than band 6"
nratio = 27
stop_us = 400
program = [["channel", 11], ["start"]]
expect = { no_cal_fail = true, band = 5, amp = 4, trim = 9, locked_by_us = 390, locked_steps_max = 2, counts_right_locked = true, div_ppm = 20, perr_end_ps = 2 }

[[case]]
name = "cold_28"
about = "cold start at N = 28: band 9 (20.19 GHz) is nearer 20.16 GHz than band 8"
nratio = 28
stop_us = 400
program = [["channel", 12], ["start"]]
expect = { no_cal_fail = true, band = 9, amp = 4, trim = 9, locked_by_us = 390, locked_steps_max = 2, counts_right_locked = true, div_ppm = 20, perr_end_ps = 2 }

# Calibration that can't succeed
[[case]]
name = "beyond_bands"
about = "every band 2.25 steps or more below the channel: band 15 at 18.99 GHz for 19.44 GHz"
nratio = 27
stop_us = 165
params = { fshift_mhz = -2400 }
program = [["channel", 11], ["start"]]
expect = { cal_fail_by_us = 160, never_locked = true, final_state = ["S_FAIL"] }

[[case]]
name = "no_amplitude"
about = "tank amplitude halved, so no amplitude code sets amp_hi"
nratio = 27
stop_us = 165
params = { amp_scale = 0.5 }
program = [["channel", 11], ["start"]]
expect = { band = 5, cal_fail_by_us = 160, never_locked = true, final_state = ["S_FAIL"] }

# Band edges: the channel 0.45 of a band step from band 0 and band 15, each side
[[case]]
name = "edge_0_low"
about = "band 0 at 19.53 GHz, 0.45 step above the channel, nothing lower"
nratio = 27
stop_us = 155
params = { fshift_mhz = 1140 }
program = [["channel", 11], ["start"]]
expect = { no_cal_fail = true, band = 0, amp = 4, reached_state = "S_KVCO_LOW" }

[[case]]
name = "edge_0_high"
about = "band 0 at 19.35 GHz, 0.45 step below the channel; band 1 is 0.55 step above"
nratio = 27
stop_us = 155
params = { fshift_mhz = 960 }
program = [["channel", 11], ["start"]]
expect = { no_cal_fail = true, band = 0, amp = 4, reached_state = "S_KVCO_LOW" }

[[case]]
name = "edge_15_high"
about = "band 15 at 19.35 GHz, 0.45 step below the channel, nothing higher"
nratio = 27
stop_us = 155
params = { fshift_mhz = -2040 }
program = [["channel", 11], ["start"]]
expect = { no_cal_fail = true, band = 15, amp = 4, reached_state = "S_KVCO_LOW" }

[[case]]
name = "edge_15_low"
about = "band 15 at 19.53 GHz, 0.45 step above the channel; band 14 is 0.55 step below"
nratio = 27
stop_us = 155
params = { fshift_mhz = -1860 }
program = [["channel", 11], ["start"]]
expect = { no_cal_fail = true, band = 15, amp = 4, reached_state = "S_KVCO_LOW" }

# Locked from written codes, then a disturbance
[[case]]
name = "act_right_count"
about = "divider delay drifts 120 ps over a 100 C ramp in Locked: act with a right count steps the divider"
nratio = 27
stop_us = 135
params = { div_tc = 1.2e-12, temp_end = 127, ramp_start = 60e-6, ramp_time = 40e-6 }
program = [["channel", 11], ["codes", 5, 4, 9], ["resume"]]
expect = { locked_by_us = 55, stays_locked_from_us = 55, steps_after_us = [60, 1], net_steps_max = 2, counts_right_locked = true, div_ppm = 20, perr_end_ps = 2 }

[[case]]
name = "stopped_oscillator"
about = "oscillator stops at 70 us in Locked: lock is lost and the search ends in cal_fail"
nratio = 27
stop_us = 220
params = { osc_stop = 70e-6 }
program = [["channel", 11], ["codes", 5, 4, 9], ["resume"]]
expect = { locked_by_us = 55, unlocked_within_us = [70, 50], cal_fail_by_us = 215, final_state = ["S_FAIL"] }

[[case]]
name = "hidden_error"
about = "standby 20 us at 125 C with 37 nA leaking from vctrl: wake 30 MHz off, slips hidden by steps"
nratio = 27
stop_us = 150
params = { temp_start = 125, temp_end = 125, leak_na = 37 }
program = [["channel", 11], ["codes", 5, 4, 9], ["resume"], ["standby", 60], ["wake", 80]]
expect = { locked_by_us = 55, state_within_us = ["S_ACQUIRE", 80, 22.8], relock_within_us = [80, 65], counts_right_locked = true, div_ppm = 20, perr_end_ps = 2 }

[[case]]
name = "balanced_acquire"
about = "started on frequency with div_out about 80 ps late at a lock point: fpump (10 ps beyond the dead zone) and sspump balance, steps end it"
nratio = 27
stop_us = 80
params = { lock_offset_ps = -34, vctrl_start = 0.6045 }
program = [["channel", 11], ["codes", 5, 4, 9], ["resume"]]
expect = { steps_in_state = ["S_ACQUIRE", 1], locked_by_us = 60, counts_right_locked = true, div_ppm = 20, perr_end_ps = 2 }

[[case]]
name = "wake_edge_outside"
about = "divider delay 150 ps longer after a standby that warms it by 100 C (frequency drift off): wake steps it back"
nratio = 27
stop_us = 110
params = { div_tc = 1.5e-12, temp_end = 127, ramp_start = 62e-6, ramp_time = 16e-6 }
tuning = { d1 = 0.0 }
program = [["channel", 11], ["codes", 5, 4, 9], ["resume"], ["standby", 60], ["wake", 80]]
expect = { locked_by_us = 55, relock_within_us = [80, 2], steps_after_us = [80, 1], no_state_after_us = ["S_ACQUIRE", 80], counts_right_locked = true, div_ppm = 20, perr_end_ps = 2 }

[[case]]
name = "steps_hide_error"
about = "sspump stops at 60 us in Locked at 125 C with 37 nA leaking from vctrl: the drift slips, steps hide it, more than two in a window is loss of lock"
nratio = 27
stop_us = 90
params = { temp_start = 125, temp_end = 125, leak_na = 37, ss_fail = 60e-6 }
program = [["channel", 11], ["codes", 5, 4, 9], ["resume"]]
expect = { locked_by_us = 55, steps_after_us = [60, 3], state_within_us = ["S_ACQUIRE", 60, 22.8] }
