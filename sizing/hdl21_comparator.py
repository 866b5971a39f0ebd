import hdl21 as h
import sky130_hdl21
from sky130_hdl21 import Sky130MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_STD

PRIMITIVES = {"nfet_01v8": NMOS_1p8V_STD, "pfet_01v8": PMOS_1p8V_STD}


def _mos(device):
    return PRIMITIVES[device.type](Sky130MosParams(w=device.w, l=device.l))


def _gates(devices):
    n, p = devices["logic_n"], devices["logic_p"]

    @h.module
    class inv:
        a, y, vdd, vss = h.Ports(4)
        mn = _mos(n)(d=y, g=a, s=vss, b=vss)
        mp = _mos(p)(d=y, g=a, s=vdd, b=vdd)

    @h.module
    class nand2:
        a, b, y, vdd, vss = h.Ports(5)
        mid = h.Signal()
        mna = _mos(n)(d=y, g=a, s=mid, b=vss)
        mnb = _mos(n)(d=mid, g=b, s=vss, b=vss)
        mpa = _mos(p)(d=y, g=a, s=vdd, b=vdd)
        mpb = _mos(p)(d=y, g=b, s=vdd, b=vdd)

    @h.module
    class nor2:
        a, b, y, vdd, vss = h.Ports(5)
        mid = h.Signal()
        mna = _mos(n)(d=y, g=a, s=vss, b=vss)
        mnb = _mos(n)(d=y, g=b, s=vss, b=vss)
        mpa = _mos(p)(d=mid, g=a, s=vdd, b=vdd)
        mpb = _mos(p)(d=y, g=b, s=mid, b=vdd)

    return inv, nand2, nor2


def comparator(sizes):
    d = sizes["devices"]
    inv, nand2, nor2 = _gates(d)

    @h.module
    class preamp:
        inp, inn, outp, outn, bias, en, vdd, vss = h.Ports(8)
        tail, sink = h.Signals(2)
        m1 = _mos(d["input_pair"])(d=outn, g=inp, s=tail, b=vss)
        m2 = _mos(d["input_pair"])(d=outp, g=inn, s=tail, b=vss)
        ml1 = _mos(d["load"])(d=outn, g=outn, s=vdd, b=vdd)
        ml2 = _mos(d["load"])(d=outp, g=outp, s=vdd, b=vdd)
        mt = _mos(d["tail"])(d=tail, g=bias, s=sink, b=vss)
        ms = _mos(d["en_switch"])(d=sink, g=en, s=vss, b=vss)

    @h.module
    class latch:
        inp, inn, clk, outp, outn, vdd, vss = h.Ports(7)
        tail, xp, xn = h.Signals(3)
        mt = _mos(d["latch_tail"])(d=tail, g=clk, s=vdd, b=vdd)
        mi1 = _mos(d["latch_input"])(d=xn, g=inp, s=tail, b=vdd)
        mi2 = _mos(d["latch_input"])(d=xp, g=inn, s=tail, b=vdd)
        mp1 = _mos(d["latch_pcross"])(d=outn, g=outp, s=xn, b=vdd)
        mp2 = _mos(d["latch_pcross"])(d=outp, g=outn, s=xp, b=vdd)
        mn1 = _mos(d["latch_ncross"])(d=outn, g=outp, s=vss, b=vss)
        mn2 = _mos(d["latch_ncross"])(d=outp, g=outn, s=vss, b=vss)
        mr1 = _mos(d["latch_reset"])(d=outn, g=clk, s=vss, b=vss)
        mr2 = _mos(d["latch_reset"])(d=outp, g=clk, s=vss, b=vss)
        mr3 = _mos(d["latch_reset"])(d=xn, g=clk, s=vss, b=vss)
        mr4 = _mos(d["latch_reset"])(d=xp, g=clk, s=vss, b=vss)

    @h.module
    class comparator:
        INP, INN, CLK, EN, IBIAS, OUTP, OUTN, VDD, VSS = h.Ports(9)
        clkb, pap, pan, latp, latn, setb, resetb, set_, reset = h.Signals(9)

        mb = _mos(d["bias_diode"])(d=IBIAS, g=IBIAS, s=VSS, b=VSS)
        pre = preamp(inp=INP, inn=INN, outp=pap, outn=pan, bias=IBIAS, en=EN, vdd=VDD, vss=VSS)

        clk_inv = inv(a=CLK, y=clkb, vdd=VDD, vss=VSS)
        lat = latch(inp=pap, inn=pan, clk=CLK, outp=latp, outn=latn, vdd=VDD, vss=VSS)

        setb_nand = nand2(a=latp, b=clkb, y=setb, vdd=VDD, vss=VSS)
        set_inv = inv(a=setb, y=set_, vdd=VDD, vss=VSS)
        resetb_nand = nand2(a=latn, b=clkb, y=resetb, vdd=VDD, vss=VSS)
        reset_inv = inv(a=resetb, y=reset, vdd=VDD, vss=VSS)

        norp = nor2(a=reset, b=OUTN, y=OUTP, vdd=VDD, vss=VSS)
        norn = nor2(a=set_, b=OUTP, y=OUTN, vdd=VDD, vss=VSS)

    return comparator


def netlist(sizes, dest):
    top = comparator(sizes)
    sky130_hdl21.compile(top)
    h.netlist(top, dest, fmt="spice")
