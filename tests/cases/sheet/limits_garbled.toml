[[corner]]
name = "typ"
vdd = 1.2
[[spec]
name = "neff"
