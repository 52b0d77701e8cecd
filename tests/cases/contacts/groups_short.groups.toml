# written for the contact study tests: 1 of 3 against 2 of 5 is short, 2 of 5 against 1 of 3 is not, 1 of 2 against 2 of 4 is equal

[[cell]]
name = "ncl_inv_1"
gds = "build/gds/ncl_inv_1.gds"
groups = 3
doubled = 1

[[cell.group]]
region = "diff"
x = 0.480
y = 0.555
licons = 2

[[cell.group]]
region = "diff"
x = 0.960
y = 2.775
licons = 1

[[cell.group]]
region = "diff"
x = 1.440
y = 0.555
licons = 1

[[cell]]
name = "ncl_pass_a"
gds = "build/gds/ncl_pass_a.gds"
groups = 5
doubled = 2

[[cell.group]]
region = "diff"
x = 0.480
y = 0.555
licons = 2

[[cell.group]]
region = "diff"
x = 0.960
y = 2.775
licons = 2

[[cell.group]]
region = "diff"
x = 1.440
y = 0.555
licons = 1

[[cell.group]]
region = "diff"
x = 1.920
y = 2.775
licons = 1

[[cell.group]]
region = "diff"
x = 2.400
y = 0.555
licons = 1

[[cell]]
name = "ncl_th12_1"
gds = "build/gds/ncl_th12_1.gds"
groups = 5
doubled = 2

[[cell.group]]
region = "diff"
x = 0.480
y = 0.555
licons = 2

[[cell.group]]
region = "diff"
x = 0.960
y = 2.775
licons = 1

[[cell.group]]
region = "diff"
x = 1.440
y = 0.555
licons = 2

[[cell.group]]
region = "diff"
x = 1.920
y = 2.775
licons = 1

[[cell.group]]
region = "diff"
x = 2.400
y = 0.555
licons = 1

[[cell]]
name = "ncl_th22_1"
gds = "build/gds/ncl_th22_1.gds"
groups = 2
doubled = 1

[[cell.group]]
region = "diff"
x = 0.480
y = 0.555
licons = 2

[[cell.group]]
region = "diff"
x = 0.960
y = 2.775
licons = 1

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
gds = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
groups = 5
doubled = 2

[[cell.group]]
region = "diff"
x = 0.480
y = 0.555
licons = 2

[[cell.group]]
region = "diff"
x = 0.960
y = 2.775
licons = 1

[[cell.group]]
region = "diff"
x = 1.440
y = 0.555
licons = 3

[[cell.group]]
region = "diff"
x = 1.920
y = 2.775
licons = 1

[[cell.group]]
region = "diff"
x = 2.400
y = 0.555
licons = 1

[[cell]]
name = "sky130_fd_sc_hd__maj3_1"
gds = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
groups = 4
doubled = 2

[[cell.group]]
region = "diff"
x = 0.480
y = 0.555
licons = 2

[[cell.group]]
region = "diff"
x = 0.960
y = 2.775
licons = 1

[[cell.group]]
region = "diff"
x = 1.440
y = 0.555
licons = 1

[[cell.group]]
region = "diff"
x = 1.920
y = 2.775
licons = 2

[[cell]]
name = "sky130_fd_sc_hd__or2_1"
gds = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
groups = 3
doubled = 1

[[cell.group]]
region = "diff"
x = 0.480
y = 0.555
licons = 2

[[cell.group]]
region = "diff"
x = 0.960
y = 2.775
licons = 1

[[cell.group]]
region = "diff"
x = 1.440
y = 0.555
licons = 1
