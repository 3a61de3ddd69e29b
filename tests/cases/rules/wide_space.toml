# Boxes are layer, x0, y0, x1, y1 in um. The wide line starts at the origin and its neighbour
# lies to the right unless a case says otherwise.

# METAL1, 0.22 UM ABOVE 0.3 UM WIDTH AND 1 UM RUN
[[case]]
name = "m1_space_0p22"
expect = { wide_space = 0 }
shapes = [["Metal1", 0, 0, 0.5, 5], ["Metal1", 0.72, 0, 0.92, 5]]

[[case]]
name = "m1_space_0p215"
expect = { wide_space = 1 }
shapes = [["Metal1", 0, 0, 0.5, 5], ["Metal1", 0.715, 0, 0.915, 5]]

[[case]]
name = "m1_width_0p30"
expect = { wide_space = 0 }
shapes = [["Metal1", 0, 0, 0.3, 5], ["Metal1", 0.5, 0, 0.7, 5]]

[[case]]
name = "m1_width_0p31"
expect = { wide_space = 1 }
shapes = [["Metal1", 0, 0, 0.31, 5], ["Metal1", 0.51, 0, 0.71, 5]]

[[case]]
name = "m1_run_1p0"
expect = { wide_space = 0 }
shapes = [["Metal1", 0, 0, 0.5, 5], ["Metal1", 0.7, 2, 0.9, 3]]

[[case]]
name = "m1_run_1p1"
expect = { wide_space = 1 }
shapes = [["Metal1", 0, 0, 0.5, 5], ["Metal1", 0.7, 2, 0.9, 3.1]]

[[case]]
name = "m1_horizontal"
expect = { wide_space = 1 }
shapes = [["Metal1", 0, 0, 5, 0.5], ["Metal1", 0, 0.715, 5, 0.915]]

[[case]]
name = "m1_left"
expect = { wide_space = 1 }
shapes = [["Metal1", 0, 0, 0.5, 5], ["Metal1", -0.415, 0, -0.215, 5]]

# two wide lines facing each other give one violation
[[case]]
name = "m1_both_wide"
expect = { wide_space = 1 }
shapes = [["Metal1", 0, 0, 0.5, 5], ["Metal1", 0.7, 0, 1.2, 5]]

[[case]]
name = "m1_touching_merge"
expect = { wide_space = 0 }
shapes = [["Metal1", 0, 0, 0.5, 5], ["Metal1", 0.5, 0, 1.0, 5], ["Metal1", 0.2, 4, 3, 4.5]]

# two narrow halves merge into one wide line
[[case]]
name = "m1_halves_make_wide"
expect = { wide_space = 1 }
shapes = [["Metal1", 0, 0, 0.2, 5], ["Metal1", 0.2, 0, 0.4, 5], ["Metal1", 0.6, 0, 0.8, 5]]

# a narrow line between shields the far one
[[case]]
name = "m1_shielded"
expect = { wide_space = 1 }
shapes = [["Metal1", 0, 0, 0.5, 5], ["Metal1", 0.55, 0, 0.6, 5], ["Metal1", 0.65, 0, 0.85, 5]]

# METAL2 TO METAL5, 0.24 UM ABOVE 0.39 UM WIDTH AND 1 UM RUN
[[case]]
name = "m2_space_0p24"
expect = { wide_space = 0 }
shapes = [["Metal2", 0, 0, 0.4, 5], ["Metal2", 0.64, 0, 0.84, 5]]

[[case]]
name = "m2_space_0p235"
expect = { wide_space = 1 }
shapes = [["Metal2", 0, 0, 0.4, 5], ["Metal2", 0.635, 0, 0.835, 5]]

[[case]]
name = "m2_width_0p39"
expect = { wide_space = 0 }
shapes = [["Metal2", 0, 0, 0.39, 5], ["Metal2", 0.61, 0, 0.81, 5]]

[[case]]
name = "m2_width_0p395"
expect = { wide_space = 1 }
shapes = [["Metal2", 0, 0, 0.395, 5], ["Metal2", 0.615, 0, 0.815, 5]]

[[case]]
name = "m2_run_1p0"
expect = { wide_space = 0 }
shapes = [["Metal2", 0, 0, 0.4, 5], ["Metal2", 0.62, 2, 0.82, 3]]

[[case]]
name = "m2_run_1p05"
expect = { wide_space = 1 }
shapes = [["Metal2", 0, 0, 0.4, 5], ["Metal2", 0.62, 2, 0.82, 3.05]]

[[case]]
name = "m3_space_0p235"
expect = { wide_space = 1 }
shapes = [["Metal3", 0, 0, 0.4, 5], ["Metal3", 0.635, 0, 0.835, 5]]

[[case]]
name = "m4_space_0p235"
expect = { wide_space = 1 }
shapes = [["Metal4", 0, 0, 0.4, 5], ["Metal4", 0.635, 0, 0.835, 5]]

[[case]]
name = "m5_space_0p24"
expect = { wide_space = 0 }
shapes = [["Metal5", 0, 0, 0.4, 5], ["Metal5", 0.64, 0, 0.84, 5]]

[[case]]
name = "m5_space_0p235"
expect = { wide_space = 1 }
shapes = [["Metal5", 0, 0, 0.4, 5], ["Metal5", 0.635, 0, 0.835, 5]]

# METAL2 TO METAL5, 0.6 UM ABOVE 10 UM WIDTH AND 10 UM RUN
[[case]]
name = "m2_wide_space_0p6"
expect = { wide_space = 0 }
shapes = [["Metal2", 0, 0, 10.5, 12], ["Metal2", 11.1, 0, 11.4, 12]]

[[case]]
name = "m2_wide_space_0p595"
expect = { wide_space = 1 }
shapes = [["Metal2", 0, 0, 10.5, 12], ["Metal2", 11.095, 0, 11.395, 12]]

[[case]]
name = "m2_wide_width_10p0"
expect = { wide_space = 0 }
shapes = [["Metal2", 0, 0, 10, 12], ["Metal2", 10.595, 0, 10.895, 12]]

[[case]]
name = "m2_wide_width_10p005"
expect = { wide_space = 1 }
shapes = [["Metal2", 0, 0, 10.005, 12], ["Metal2", 10.6, 0, 10.9, 12]]

[[case]]
name = "m2_wide_run_10p0"
expect = { wide_space = 0 }
shapes = [["Metal2", 0, 0, 10.5, 20], ["Metal2", 11.095, 5, 11.395, 15]]

[[case]]
name = "m2_wide_run_10p005"
expect = { wide_space = 1 }
shapes = [["Metal2", 0, 0, 10.5, 20], ["Metal2", 11.095, 5, 11.395, 15.005]]

[[case]]
name = "m5_wide_space_0p595"
expect = { wide_space = 1 }
shapes = [["Metal5", 0, 0, 10.5, 12], ["Metal5", 11.095, 0, 11.395, 12]]

# The kit holds Metal1 to the same 0.6 um tier (M1.f).
[[case]]
name = "m1_wide_space_0p595"
expect = { wide_space = 1 }
shapes = [["Metal1", 0, 0, 10.5, 12], ["Metal1", 11.095, 0, 11.395, 12]]

# TOPMETAL2, 5 UM ABOVE 5 UM WIDTH AND 50 UM RUN
[[case]]
name = "tm2_space_5p0"
expect = { wide_space = 0 }
shapes = [["TopMetal2", 0, 0, 5.5, 60], ["TopMetal2", 10.5, 0, 12.5, 60]]

[[case]]
name = "tm2_space_4p995"
expect = { wide_space = 1 }
shapes = [["TopMetal2", 0, 0, 5.5, 60], ["TopMetal2", 10.495, 0, 12.495, 60]]

[[case]]
name = "tm2_width_5p0"
expect = { wide_space = 0 }
shapes = [["TopMetal2", 0, 0, 5, 60], ["TopMetal2", 9, 0, 11, 60]]

[[case]]
name = "tm2_width_5p005"
expect = { wide_space = 1 }
shapes = [["TopMetal2", 0, 0, 5.005, 60], ["TopMetal2", 9.005, 0, 11.005, 60]]

[[case]]
name = "tm2_run_50p0"
expect = { wide_space = 0 }
shapes = [["TopMetal2", 0, 0, 5.5, 60], ["TopMetal2", 9.5, 5, 11.5, 55]]

[[case]]
name = "tm2_run_50p1"
expect = { wide_space = 1 }
shapes = [["TopMetal2", 0, 0, 5.5, 60], ["TopMetal2", 9.5, 5, 11.5, 55.1]]

# The kit leaves inductor turns out of the wide part.
[[case]]
name = "tm2_inductor"
expect = { wide_space = 0 }
shapes = [["TopMetal2", 0, 0, 5.5, 60], ["TopMetal2", 9.5, 0, 11.5, 60], ["IND", -1, -1, 6, 61]]
