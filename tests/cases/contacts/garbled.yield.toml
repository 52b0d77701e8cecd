cell = "ncl_garbled"
room = 4
doubled = 3
share = 0.750

[[miss]]
layer = "mcon"
rule = "ct.2
net = "Q"
x = 0.960
y = 1.665
reason = "track 4 is held by A"
