* bench loads outside the macro: plain R and C, since they model wiring and columns, not the IP

.subckt line_load near far VSS
r1 near node1 50
c1 node1 VSS 5p
r2 node1 node2 50
c2 node2 VSS 5p
r3 node2 node3 50
c3 node3 VSS 5p
r4 node3 far 50
c4 far VSS 5p
.ends line_load

.subckt column_load out held VSS
c1 out VSS 5p
r1 out held 1k
.ends column_load
