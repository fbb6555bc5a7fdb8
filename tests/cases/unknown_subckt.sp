deck that names a subcircuit nobody defined
v1 in 0 1
x1 in 0 missing_cell
.end
