[[spec]]
name = "area_cell"
figure = "cell_a.area_um2"
max = 180
unit = "um2"

[[spec]]
name = "area_cell_stretch"
figure = "cell_a.area_um2"
max = 131
unit = "um2"
stretch = true
