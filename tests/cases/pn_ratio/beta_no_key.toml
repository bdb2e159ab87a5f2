# Test case: no key beta.
beta_isat = 3.57
corner = "tt_025C_1v80"
