# Bad input: a description with no cell
