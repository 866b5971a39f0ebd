* stand-in settling run whose residual line cannot be read
v1 a 0 1
r1 a 0 1k
.control
op
echo residual_0_0 = 1.0e-6.5
echo residual_1_0 = 1e-6
.endc
.end
