* a deck that names a node source with no value, for the runner's test
V1 a 0
R1 a 0 1k
.control
op
print v(nonexistent)
.endc
.end
