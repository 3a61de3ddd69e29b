# Boxes are layer, x0, y0, x1, y1 in um. Activ without pSD is N+ active; Activ under pSD outside
# NWell is a substrate tie. The distance is the one printed for the farthest corner.

[[case]]
name = "lu_b_19p9_from_tie"
expect = { lu_b = 0 }
shapes = [
    ["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2],
    ["Activ", 5, 0, 20.9, 1],
]

[[case]]
name = "lu_b_20p1_from_tie"
expect = { lu_b = 1 }
distance = 20.1
shapes = [
    ["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2],
    ["Activ", 5, 0, 21.1, 1],
]

# far corner on the diagonal, 14.07 * sqrt(2) = 19.898 um from the tie corner
[[case]]
name = "lu_b_diagonal_19p898"
expect = { lu_b = 0 }
shapes = [
    ["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2],
    ["Activ", 5, 5, 15.07, 15.07],
]

# 14.215 * sqrt(2) = 20.103 um
[[case]]
name = "lu_b_diagonal_20p103"
expect = { lu_b = 1 }
distance = 20.103
shapes = [
    ["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2],
    ["Activ", 5, 5, 15.215, 15.215],
]

[[case]]
name = "lu_b_inside_nwell"
expect = { lu_b = 0 }
shapes = [
    ["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2],
    ["Activ", 100, 0, 101, 1], ["NWell", 98, -2, 103, 3],
]

# near end 1 um from the tie, far end 39 um
[[case]]
name = "lu_b_long_strip"
expect = { lu_b = 1 }
distance = 39.0
shapes = [
    ["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2],
    ["Activ", 2, 0, 40, 1],
]

[[case]]
name = "lu_b_no_tie"
expect = { lu_b = 1 }
shapes = [["Activ", 0, 0, 1, 1]]

# a P+ area inside NWell is no substrate tie
[[case]]
name = "lu_b_tie_in_nwell"
expect = { lu_b = 1 }
shapes = [
    ["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2], ["NWell", -1, -1, 2, 2],
    ["Activ", 5, 0, 6, 1],
]

# two N+ areas beyond reach on both sides
[[case]]
name = "lu_b_two_areas"
expect = { lu_b = 2 }
shapes = [
    ["Activ", 0, 0, 1, 1], ["pSD", -0.2, -0.2, 1.2, 1.2],
    ["Activ", 30, 0, 31, 1], ["Activ", -31, 0, -30, 1],
]
