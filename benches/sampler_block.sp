sampler pedestal of HP - HN at zero input and both sides' transfer ratios, from the release into count 580 to the on sample

* The bias, the ramp with its twin and the drivers are not drawn yet, so this configuration takes
* them from their schematics, as the channel's benches do.
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/drivers.spice
.include $ROOT/circuits/ramp.spice
.include sampler.inc

.end
