li = polygons(67, 20)
licon = polygons(66, 44)
mcon = polygons(67, 44)
m1 = polygons(68, 20)
m2 = polygons(69, 20)
m3 = polygons(70, 20)
m4 = polygons(71, 20)
npc = polygons(95, 20)

if FEOL
npc.width(0.27, euclidian).output("npc.1", "npc.1 : min. npc width : 0.27um")
end #FEOL

if BEOL
li_edges_with_less_enclosure = li.enclosing(licon, 0.08, projection).second_edges
error_corners = li_edges_with_less_enclosure.width(angle_limit(100.0), 1.dbu)
li_interact = licon.interacting(error_corners.polygons(1.dbu))
li_interact.output("li.5", "li.5 : min. li enclosure of licon of 2 adjacent edges : 0.08um")

mcon.drc(length > 0.17).output("ct.1_b", "ct.1_b : maximum length of mcon : 0.17um")
mcon.not(li).output("ct.4", "ct.4 : mcon should covered by li")

# the message and the check disagree on purpose
m1.width(0.14, euclidian).output("m1.1", "m1.1 : min. m1 width : 0.15um")
m2.drc(width ~ 0.14).output("m2.1", "m2.1 : min. m2 width : 0.14um")

m3.width(0.3, euclidian).output("m3.1", "m3.1 : min. m3 width : 0.3um")
m3.space(O.3, euclidian).output("m3.2", "m3.2 : min. m3 spacing : 0.3um")
m3.with_area(0..0.240).output("m3.6", "m3.6 : min. m3 area : 0.240um²")

(m4.separation(m3, 0.3, euclidian) + m4.space(0.4, euclidian)).output("m4.2", "m4.2 : min. m4 spacing : 0.3um")
end #BEOL
