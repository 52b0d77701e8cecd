[[family]]
name = "net"
title = "Generated networks"
prefix = "net_"
generator = "scripts/gen_networks.py"
seed = 4231
count = 200
bound = 98
digest = "c9bc8c176eff568c"

[[family]]
name = "ncl"
title = "NCL threshold gates"
prefix = "ncl_"
generator = "scripts/gen_networks.py"
seed = 5113
count = 117
bound = 95
digest = "9e3f489623c83ff6"

[[family]]
name = "stack"
title = "Folded stacks"
prefix = "stack_"
generator = "scripts/gen_networks.py"
seed = 6007
count = 48
bound = 95
digest = "1d30499366607708"
