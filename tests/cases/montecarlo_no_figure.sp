* stand-in run that prints no offset
v1 a 0 1
r1 a 0 1k
.control
op
.endc
.end
