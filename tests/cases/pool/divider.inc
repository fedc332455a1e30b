* Two-resistor divider for the pool tests
.subckt divider top middle bottom
r1 top middle 1k
r2 middle bottom 3k
.ends
