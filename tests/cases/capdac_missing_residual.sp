* stand-in settling run that prints one of its two residuals
v1 a 0 1
r1 a 0 1k
.control
op
echo residual_0_0 = 1e-6
.endc
.end
