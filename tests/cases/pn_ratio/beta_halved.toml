# Test case: beta halved against a measured 3.40.
beta = 1.70
