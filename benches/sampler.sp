sampler pedestal of HP - HN at zero input and both sides' transfer ratios, from the release into count 580 to the on sample

.include sampler.inc

.end
