* divider with a known answer: 1.8 V over 1 kOhm and 2 kOhm
v1 a 0 1.8
r1 a b 1k
r2 b 0 2k
.control
op
print v(b)
quit 0
.endc
.end
