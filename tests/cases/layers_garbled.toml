[met1]
gds = 68
datatype = 20
purpose = "drawing
lef = "met1"
