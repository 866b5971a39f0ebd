* stand-in run with an instance of a missing subcircuit
v1 a 0 1
xdut a 0 nosuchcell
.control
op
echo offset_mv = 1.25
.endc
.end
