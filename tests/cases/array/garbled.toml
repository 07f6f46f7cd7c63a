name = "garbled"
kind = "mim
