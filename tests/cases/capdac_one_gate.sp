* one 0.42 um transmission gate steps an 8 um MIM unit from 0.9 to 1.3 V at tt
Vdd vdd 0 {vdd}
Vcm cm 0 0.9
Vstep s 0 pwl(0 0.9 1n 0.9 1.01n 1.3)
xn s vdd b 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
xp s 0 b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
xc cm b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.control
tran 0.01n 12n 0 0.01n
meas tran crossing when v(b)=1.152848 rise=1
let tau_ns = (crossing - 1e-9) * 1e9
print tau_ns
.endc
.end
