* deck naming a subcircuit that does not exist
x1 a 0 nosuchcell
.control
op
quit 0
.endc
.end
