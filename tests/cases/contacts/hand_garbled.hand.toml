# written for the contact study tests: no inner-net count
cell = "ncl_pass_a"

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

[groups]
groups = 5
doubled = 2
