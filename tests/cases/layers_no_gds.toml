[met1]
gds = 68
datatype = 20
purpose = "drawing"
lef = "met1"

["met1.pin"]
datatype = 16
purpose = "pin"
lef = "met1"
