* behavioural stand-in for the comparator, for testing the benches without the kit

.param cmp_offset=0.37m            $ input-referred, volts at the inputs
.param cmp_delay_high=6n           $ CLK falling to OUTP rising
.param cmp_delay_low=6n            $ CLK falling to OUTN rising
.param cmp_deadband=0              $ no decision below this overdrive
.param cmp_dead=0                  $ 1: never decides
.param cmp_start_p=0 cmp_start_n=0 $ output levels at power-up, 0 or 1
.param cmp_falls_back_to=1         $ winner level in the glitch window, fraction of VDD
.param cmp_loser_rises_to=0        $ loser level in the glitch window, fraction of VDD
.param cmp_glitch_start=20n cmp_glitch_end=30n
.param cmp_en_setup=1n             $ EN high this long before CLK falls, or no decision
.param cmp_disabled_decides=0      $ 1: OUTP wins whenever EN is low
.param cmp_quiet_until=0           $ no decision before this time
.param cmp_cin=20f
.param cmp_gain=3.4 cmp_tau=6n
.param cmp_supply=0                $ static current from VDD to VSS
.param cmp_kick_high_p=0 cmp_kick_high_n=0 $ charge into INP, INN at a CLK fall that decides high, coulombs
.param cmp_kick_low_p=0 cmp_kick_low_n=0   $ the same at a CLK fall that decides low

.subckt comparator INP INN CLK EN IBIAS OUTP OUTN VDD VSS

* INPUT LOAD
Cinp INP VSS {cmp_cin}
Cinn INN VSS {cmp_cin}
Rbias IBIAS VSS 100k
Isupply VDD VSS {cmp_supply}

* PREAMPLIFIER
Gpap VSS pap INP INN {cmp_gain / 200k}
Gpan VSS pan INN INP {cmp_gain / 200k}
Rpap pap pabias 100k
Rpan pan pabias 100k
Cpap pap VSS {cmp_tau / 100k}
Cpan pan VSS {cmp_tau / 100k}
Vpabias pabias VSS 0.5

* DELAYED COPIES OF CLK AND EN
* Lossless lines driven from ideal sources into matched loads give exact delays.
Tdh CLK VSS clk_high VSS z0=100 td={cmp_delay_high}
Rdh clk_high VSS 100
Tdl CLK VSS clk_low VSS z0=100 td={cmp_delay_low}
Rdl clk_low VSS 100
Tgs CLK VSS clk_gs VSS z0=100 td={cmp_glitch_start}
Rgs clk_gs VSS 100
Tge CLK VSS clk_ge VSS z0=100 td={cmp_glitch_end}
Rge clk_ge VSS 100
Ten EN VSS en_setup VSS z0=100 td={cmp_en_setup}
Ren en_setup VSS 100

* SAMPLE WHILE CLK IS HIGH, HOLD FROM ITS FALL
Bwant_p want_p VSS v = (cmp_dead < 0.5 && time >= cmp_quiet_until && v(EN) > 0.9 && v(en_setup) > 0.9
+ && v(INP) - v(INN) - cmp_offset > cmp_deadband || cmp_disabled_decides > 0.5 && v(EN) < 0.9) ? 1 : 0
Bwant_n want_n VSS v = (cmp_dead < 0.5 && time >= cmp_quiet_until && v(EN) > 0.9 && v(en_setup) > 0.9
+ && v(INP) - v(INN) - cmp_offset < -cmp_deadband) ? 1 : 0
Ssample_p want_p held_p CLK VSS sample
Ssample_n want_n held_n CLK VSS sample
Cheld_p held_p VSS 100f
Cheld_n held_n VSS 100f
.model sample sw vt=0.9 vh=0 ron=10 roff=1e15

* KICKBACK
* A capacitor of |Q|/1 V from a node that steps by sign(Q) x 1 V while CLK falls
* from VDD/2, once the decision is held, injects exactly Q; each capacitor also
* loads its input with |Q|/1 V.
Bkick_hp kick_hp VSS v = sgn(cmp_kick_high_p) * max(1 - 2 * v(CLK) / v(VDD), 0) * v(held_p)
Bkick_hn kick_hn VSS v = sgn(cmp_kick_high_n) * max(1 - 2 * v(CLK) / v(VDD), 0) * v(held_p)
Bkick_lp kick_lp VSS v = sgn(cmp_kick_low_p) * max(1 - 2 * v(CLK) / v(VDD), 0) * v(held_n)
Bkick_ln kick_ln VSS v = sgn(cmp_kick_low_n) * max(1 - 2 * v(CLK) / v(VDD), 0) * v(held_n)
Ckick_hp kick_hp INP {abs(cmp_kick_high_p)}
Ckick_hn kick_hn INN {abs(cmp_kick_high_n)}
Ckick_lp kick_lp INP {abs(cmp_kick_low_p)}
Ckick_ln kick_ln INN {abs(cmp_kick_low_n)}

* SR LATCH
* The winner is set and the loser cleared once the delayed CLK of the winning side has fallen.
Bfire_p fire_p VSS v = (v(CLK) < 0.9 && v(clk_high) < 0.9 && v(held_p) > 0.5) ? 1 : 0
Bfire_n fire_n VSS v = (v(CLK) < 0.9 && v(clk_low) < 0.9 && v(held_n) > 0.5) ? 1 : 0
Vone one VSS 1
Sset_p one q_p fire_p VSS latch
Sclear_p q_p VSS fire_n VSS latch
Sset_n one q_n fire_n VSS latch
Sclear_n q_n VSS fire_p VSS latch
Cq_p q_p VSS 100f
Cq_n q_n VSS 100f
Vstart_p start_p VSS {cmp_start_p}
Vstart_n start_n VSS {cmp_start_n}
Rq_p q_p start_p 1e12
Rq_n q_n start_n 1e12
.model latch sw vt=0.5 vh=0 ron=10 roff=1e15

* OUTPUTS
Bglitch glitch VSS v = (v(CLK) < 0.9 && v(clk_gs) < 0.9 && v(clk_ge) > 0.9) ? 1 : 0
Bout_p out_p VSS v = v(VDD) * (v(glitch) > 0.5 ? max(min(v(q_p), cmp_falls_back_to), cmp_loser_rises_to) : v(q_p))
Bout_n out_n VSS v = v(VDD) * (v(glitch) > 0.5 ? max(min(v(q_n), cmp_falls_back_to), cmp_loser_rises_to) : v(q_n))
Rout_p out_p OUTP 100
Rout_n out_n OUTN 100
Cout_p OUTP VSS 1p
Cout_n OUTN VSS 1p

.ends
