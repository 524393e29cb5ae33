* a deck that runs and prints nothing, for the runner's test
V1 a 0 1
R1 a 0 1k
.control
op
.endc
.end
