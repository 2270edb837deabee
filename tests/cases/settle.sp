* two nodes that settle, for reading the last point of a raw file
V1 A 0 pwl(0 0 1u 2)
R1 A B 1k
C1 B 0 1n
R2 B 0 1k
.control
tran 10n 20u 19u
set filetype=ascii
write settle.raw
.endc
.end
