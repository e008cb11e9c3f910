"""RF measurements for the X-band PA benches, and its behavioural model."""
