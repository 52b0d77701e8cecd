# written for the contact study tests: a cell that is not in the groups file
cell = "ncl_pass_b"

[diffusion]
connections = 24
room = 20
doubled = 18

[poly]
connections = 5
room = 3
doubled = 2

[pin]
connections = 10
room = 10
doubled = 10

[inner]
connections = 0
room = 0
doubled = 0

[groups]
groups = 5
doubled = 2
