* ideal stand-ins for track_hold at two gains, for testing the track_match bench without the kit

.param th_gain=0.99 th_gain_other=0.995

.subckt track_hold INP INN TRACK EN IBIAS OUTP OUTN VDD VSS
Ep OUTP VSS INP VSS {th_gain}
En OUTN VSS INN VSS {th_gain}
Rbias VDD IBIAS 10meg
.ends

.subckt track_hold_other INP INN TRACK EN IBIAS OUTP OUTN VDD VSS
Ep OUTP VSS INP VSS {th_gain_other}
En OUTN VSS INN VSS {th_gain_other}
Rbias VDD IBIAS 10meg
.ends
