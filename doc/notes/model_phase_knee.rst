AM-PM knee of the behavioural model
===================================

The first fit of Saleh's AM-PM scanned the knee from far above the largest drive to a hundred times below the
smallest. On the planted tail slip (tests/faults/driver_tail_width.patch) at ss_cold, whose transistor phase rises
by 6 degrees from -10 to +1 dBm and falls again by 4 degrees to +7 dBm, the scan chose a knee far below the smallest
drive point. The fitted phase then stepped by 7.4 rad below -10 dBm, the small-signal phase lay about 420 degrees
from the measured points, and the bench printed an AM-PM of 424 degrees at +5 dBm, although the phase misfit over
the points was only 1.5 degrees (``signoff sim signoff/pa.toml model --corner ss_cold`` on a patched copy,
extracted output stage and bias).

The knee now ends at the smallest drive point, so that no point is left below the knee to hold the small-signal phase
where the fit cannot see it. On the same points the refit gives an AM-PM of 7.9 degrees at +5 dBm. Refitted on the
points of the clean runs at tt, ss_hot, ss_cold and ff_cold, the AM-PM at +5 dBm moved by less than 0.001 degree.
