# Test case: not TOML.
beta = = 3.40
[unclosed
