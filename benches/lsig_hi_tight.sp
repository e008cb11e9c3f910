PA at 6.1 GHz and +5 dBm drive, high range, solved at a tight truncation-error tolerance

* near the lower band edge at ff_cold the cascodes saturate at the collectors' troughs, and the output steps up
* some cycles after the burst starts. trtol 30 resolves the saturated junctions' charge poorly there and reads
* the peak collector-emitter voltage low (design note Transient step control). this line follows the sign-off's
* options, so it sets trtol for this deck alone
.option trtol=0.1
.include lsig.inc
* at trtol 0.1 the step and its first overshoot fall within 3 ns of the burst's start; at 0.05 and 0.033 it
* does not come within 25 ns (design note Output step near the lower band edge at ff_cold)
.param tstop=8n
* the sink's pwl holds iref flat here (istart = 1), but its corner at ton is still a breakpoint, and restarting
* there at trtol 0.1 stops the solver at the multiplier's saturated switch. ton past the run's end leaves no corner
.param ton=20n
.end
