* stand-in run whose offset line cannot be read
v1 a 0 1
r1 a 0 1k
.control
op
echo offset_mv = 1.2.5
.endc
.end
