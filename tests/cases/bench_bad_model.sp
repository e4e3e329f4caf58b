broken deck
R1 c 0 no_such_model
V1 c 0 1
.control
op
print all
.endc
