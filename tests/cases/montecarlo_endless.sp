* stand-in run that never ends
v1 a 0 1
r1 a 0 1k
.control
let k = 0
while k >= 0
  let k = k + 1
end
echo offset_mv = 1.25
.endc
.end
