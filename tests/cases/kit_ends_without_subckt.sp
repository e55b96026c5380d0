* An .ends that closes nothing.
r1 a b 10
.ends PARAx1
