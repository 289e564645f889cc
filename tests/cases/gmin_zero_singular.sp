* node reached only through capacitors with gmin = 0: ngspice steps gmin for ever after a singular matrix
.option klu gmin=0
v1 a 0 1
c1 a b 1p
c2 b 0 1p
r1 a 0 1k
.control
op
print v(b)
quit
.endc
.end
