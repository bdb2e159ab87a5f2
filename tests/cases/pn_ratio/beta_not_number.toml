# Test case: beta is a string.
beta = "3.40"
