model deck with an unknown subcircuit
xmissing a 0 no_such_cell
.control
set num_threads=1
op
.endc
.end
