# written for the contact study tests: the report form before connections were listed
cell = "ncl_old_form"
room = 4
doubled = 3
share = 0.750

[[miss]]
layer = "mcon"
rule = "ct.2"
net = "n0"
x = 0.480
y = 0.925
reason = "track 3 is held by A"
