* part with one listed cell and one parent
.subckt leaf A B
R1 A B 1k
.ends leaf
.subckt top A B
Xl A B leaf
.ends top
.end
