# Bad input: a file that is not TOML
[[strip_array
name = 
