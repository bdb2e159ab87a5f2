# Test case: a committed file with a plausible beta.
beta = 3.40
beta_isat = 3.57
agreement = 0.952
corner = "tt_025C_1v80"
run = "test case"
