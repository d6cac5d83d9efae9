kind = "analog"
kit = "sky130"
