[spice]
options = "method=gear"
