# ------------------------------------------------------------------------------
# activity.tcl   switching activity of the final power report
# ------------------------------------------------------------------------------
# Every input toggles at a tenth of the clock rate with half duty, and the
# clocks run at their SDC periods.
set_power_activity -input -activity 0.1 -duty 0.5
