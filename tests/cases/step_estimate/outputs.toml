# VOUT of an ideal 1.2 V source behind `ohm` under the tran bench's load, with a sine of
# `ripple_mv` peak to peak and a period of 200 ns on top, and what the estimate makes of it
[settled]
ohm = 10.0
ripple_mv = 0.0
outcome = "settled"

[just_inside_the_runaway_limit]
ohm = 119.99
ripple_mv = 0.0
outcome = "settled"

[just_past_the_runaway_limit]
ohm = 120.01
ripple_mv = 0.0
outcome = "runs away"

[rippling]
ohm = 10.0
ripple_mv = 1.2
outcome = "does not settle"
