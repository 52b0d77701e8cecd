# Liberty entries simulated again at a fixed largest step by make fine-step; the first three are the ncl_th12_1
# rise transitions under a slow input ramp at the least load, where the characteriser's output edge is shortest
# against its run
largest_step_ps = 0.25

[[entry]]
corner = "tt_025C_1v80"
cell = "ncl_th12_1"
pin = "A"
when = "!B"
table = "rise_transition"
slew = 0.5506
load = 0.0005

[[entry]]
corner = "tt_025C_1v80"
cell = "ncl_th12_1"
pin = "A"
when = "!B"
table = "rise_transition"
slew = 0.3336
load = 0.0005

[[entry]]
corner = "tt_025C_1v80"
cell = "ncl_th12_1"
pin = "B"
when = "!A"
table = "rise_transition"
slew = 1.5
load = 0.0005

[[entry]]
corner = "ss_100C_1v60"
cell = "ncl_th12_1"
pin = "A"
when = "!B"
table = "rise_transition"
slew = 1.5
load = 0.0005

[[entry]]
corner = "tt_025C_1v80"
cell = "ncl_inv_1"
pin = "A"
table = "cell_fall"
slew = 0.01
load = 0.0005

[[entry]]
corner = "ss_100C_1v60"
cell = "ncl_inv_1"
pin = "A"
table = "rise_transition"
slew = 1.5
load = 0.0005

[[entry]]
corner = "tt_025C_1v80"
cell = "ncl_inv_1"
pin = "A"
table = "fall_transition"
slew = 0.1225
load = 0.182

[[entry]]
corner = "tt_025C_1v80"
cell = "ncl_buf_2"
pin = "A"
table = "rise_transition"
slew = 1.5
load = 0.0005

[[entry]]
corner = "ss_100C_1v60"
cell = "ncl_buf_2"
pin = "A"
table = "cell_fall"
slew = 0.01
load = 0.364

[[entry]]
corner = "tt_025C_1v80"
cell = "ncl_th22_1"
pin = "A"
when = "B"
table = "cell_rise"
slew = 0.02724
load = 0.005289

[[entry]]
corner = "ss_100C_1v60"
cell = "ncl_th22_1"
pin = "B"
when = "!A"
table = "fall_transition"
slew = 1.5
load = 0.0005

[[entry]]
corner = "tt_025C_1v80"
cell = "ncl_th22_2"
pin = "A"
when = "B"
table = "rise_transition"
slew = 1.5
load = 0.0005

[[entry]]
corner = "tt_025C_1v80"
cell = "ncl_th22n_1"
pin = "A"
when = "B&!RST"
table = "rise_transition"
slew = 0.01
load = 0.364

[[entry]]
corner = "ss_100C_1v60"
cell = "ncl_th22d_1"
pin = "RST"
when = "!A&!B"
table = "cell_rise"
slew = 0.2021
load = 0.0172

[[entry]]
corner = "tt_025C_1v80"
cell = "ncl_th23_1"
pin = "A"
when = "B&!C"
table = "cell_rise"
slew = 0.5506
load = 0.0005

[[entry]]
corner = "ss_100C_1v60"
cell = "ncl_th33_1"
pin = "C"
when = "!A&!B"
table = "fall_transition"
slew = 0.07421
load = 0.05596

[[entry]]
corner = "tt_025C_1v80"
cell = "ncl_th44_1"
pin = "D"
when = "A&B&C"
table = "rise_transition"
slew = 0.9088
load = 0.0172
