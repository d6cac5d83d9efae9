["m1.1"]
nm = 140
about = "met1 width

["m1.6"]
nm2 = 83000
