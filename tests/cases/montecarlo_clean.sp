* stand-in run that prints one offset
v1 a 0 1
r1 a 0 1k
.control
op
echo offset_mv = 1.25
.endc
.end
