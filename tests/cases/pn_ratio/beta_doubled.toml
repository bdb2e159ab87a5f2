# Test case: beta doubled against a measured 3.40.
beta = 6.80
