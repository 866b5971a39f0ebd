* ideal stand-in for track_hold, for testing the track bench without the kit

.param th_hold=0.5p           $ hold capacitor a side
.param th_leak_p=1e15 th_leak_n=1e15 $ hold node to VSS
.param th_shift=0.625         $ output above the hold node
.param th_islew=1m th_vlin=1m $ output drive: largest current, and the swing that reaches it
.param th_cout=10f            $ output node to VSS
.param th_load=1.8e12         $ VDD to VSS
.param th_from_inp=0 th_from_inn=0 $ more VDD current, in A a volt of INP and of INN
.param th_delta_1=0 th_delta_2=0 th_delta_3=0 th_delta_4=0 th_delta_5=0 $ OUTP error in each cycle's sample part

.subckt track_hold INP INN TRACK EN IBIAS OUTP OUTN VDD VSS

* SAMPLING
Sp INP hp TRACK VSS sample
Sn INN hn TRACK VSS sample
Chp hp VSS {th_hold}
Chn hn VSS {th_hold}
Rleak_p hp VSS {th_leak_p}
Rleak_n hn VSS {th_leak_n}
.model sample sw vt=0.9 vh=0.1 ron=1k roff=1e15

* FOLLOWERS
* OUTP takes the error of a cycle from its start until 2 ns after the top reset opens.
Vdelta delta VSS pwl(0 0
+ {1*tbit+1n} 0 {1*tbit+1.2n} {th_delta_1} {1*tbit+treset+2n} {th_delta_1} {1*tbit+treset+2.2n} 0
+ {2*tbit+1n} 0 {2*tbit+1.2n} {th_delta_2} {2*tbit+treset+2n} {th_delta_2} {2*tbit+treset+2.2n} 0
+ {3*tbit+1n} 0 {3*tbit+1.2n} {th_delta_3} {3*tbit+treset+2n} {th_delta_3} {3*tbit+treset+2.2n} 0
+ {4*tbit+1n} 0 {4*tbit+1.2n} {th_delta_4} {4*tbit+treset+2n} {th_delta_4} {4*tbit+treset+2.2n} 0
+ {5*tbit+1n} 0 {5*tbit+1.2n} {th_delta_5} {5*tbit+treset+2n} {th_delta_5} {5*tbit+treset+2.2n} 0)
Bp aimp VSS V = v(hp) + {th_shift} + v(delta)
Bn aimn VSS V = v(hn) + {th_shift}
Bdrive_p aimp OUTP I = {th_islew} * tanh((v(aimp) - v(OUTP)) / {th_vlin})
Bdrive_n aimn OUTN I = {th_islew} * tanh((v(aimn) - v(OUTN)) / {th_vlin})
Coutp OUTP VSS {th_cout}
Coutn OUTN VSS {th_cout}

* SUPPLY
Rbias VDD IBIAS 10meg
Rload VDD VSS {th_load}
Bload VDD VSS I = {th_from_inp} * v(INP) + {th_from_inn} * v(INN)
.ends
