cell = "ncl_over"
room = 3
doubled = 4
share = 1.333
