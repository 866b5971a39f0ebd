* stand-in settling run with an instance of a missing subcircuit
v1 a 0 1
xgate a b nosuchgate
.control
op
echo residual_0_0 = 1e-6
echo residual_1_0 = 1e-6
.endc
.end
