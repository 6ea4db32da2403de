# First MDAC of the 10-bit pipeline: the numbers its sizing starts from
