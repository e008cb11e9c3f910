Inter-stage gain fitted at the wrong node
=========================================

The first element values of the inter-stage network were fitted for a flat
transimpedance of 28 ohm to the network's own output. On the driver bench the
gain from the differential input to the output stage bases then read -0.4 to
+0.5 dB from 6 to 12 GHz, about 1.5 dB short of the plan.

The output stage's coupling capacitors and ballast resistors form a divider in
front of the bases. At 9 GHz the bases see about 0.83 of the voltage at the
network's output, and the fit had left that divider out.

The fit now targets the base voltage and includes the driver's transconductance,
and the last step was tuned on the driver bench itself. The final network, fitted
for a higher gain, reads 2.6 to 2.9 dB across the band at tt.
