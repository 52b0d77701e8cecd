[[family]]
name = "net"
title = "Generated networks"
prefix = "net_"
generator = "scripts/gen_networks.py"
seed = 4231
count = 2
bound = 98
digest = "df7ed382fa591c72"

[[family]]
name = "stack"
title = "Folded stacks"
prefix = "stack_"
generator = "scripts/gen_networks.py"
seed = 6007
count = 1
bound = 95
digest = "ded6e1a17c347948"
