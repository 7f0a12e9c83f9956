[spice]
options = "reltol=1e-4 method=gear rshunt=1e12"
