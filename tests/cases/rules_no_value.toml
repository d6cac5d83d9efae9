["m1.1"]
nm = 140
about = "met1 width"

["m1.6"]
about = "met1 area"
