import sys
from pathlib import Path

def mos(name, d, g, s, b, kind, w, l=0.13):
    a = w * 0.34
    p = 2 * (w + 0.34)
    model = 'sg13_lv_nmos' if kind == 'n' else 'sg13_lv_pmos'
    return (f'{name} {d} {g} {s} {b} {model} w={w:g}u l={l:g}u ng=1 '
            f'ad={a:.4g}p as={a:.4g}p pd={p:.4g}u ps={p:.4g}u')

def inverter(prefix, a, y, wn, wp):
    return [mos(prefix + 'N', y, a, 'vss', 'vss', 'n', wn),
            mos(prefix + 'P', y, a, 'vdd', 'vdd', 'p', wp)]

def slots(stages):
    # The spare takes the last node. Every bit then goes out evenly, whole units a node first,
    # and the rest half on odd and half on even nodes, each to the least loaded node of its
    # parity other than the last.
    nodes = [[] for _ in range(stages)]
    nodes[-1].append(None)
    for bit in (5, 4, 3, 2, 1, 0):
        units = 1 << bit
        for node in nodes:
            node += [bit] * (units // stages)
        rest = units % stages
        for index in range(rest):
            parity = index % 2
            choices = [k for k in range(stages - 1) if k % 2 == parity]
            k = min(choices, key=lambda k: (len(nodes[k]), abs(k - stages // 2)))
            nodes[k].append(bit)
    return nodes

def build(stages=14, unit_w=0.52, unit_l=0.6, wn=1.0, wp=2.0, tg_n=0.4, tg_p=0.4, ground_w=0.3,
          out_wn=2.0, out_wp=5.0, split_wn=1.0, split_wp=2.0, keep_wn=0.3, keep_wp=0.6,
          post=1, pass_n=0.8, pass_p=1.6):
    out = ['.subckt dqs_delay in c0 c1 c2 c3 c4 c5 out outb vdd vss', '']
    out.append('* CODE COMPLEMENTS')
    for bit in range(6):
        out += inverter(f'XC{bit}', f'c{bit}', f'c{bit}b', 0.5, 1.0)
    out.append('')
    out.append('* CHAIN')
    out.append('* The receiver output drives the first stage, so the line has no input buffer.')
    out.append('* the 1u/2u inverter of inverter_delay_tt.txt, close to equal rise and fall')
    out.append(f'* {stages} loaded stages. Twelve stages with 3.9 fF units lost the edge at code 63 at slow,')
    out.append('* because each stage then added about 100 ps and its edges no longer settled within')
    out.append('* half a 1 GHz period.')
    for k in range(1, stages + 1):
        out += inverter(f'XS{k}', 'in' if k == 1 else f'n{k-1}', f'n{k}', wn, wp)
    out.append('')
    out.append('* SWITCHED LOADS')
    out.append('* Every code unit is one switched gate on one node. Each bit above c0 has as many units')
    out.append('* on odd nodes as on even nodes, which keeps rising and falling edges equal. The spare')
    out.append(f'* unit is never selected and sits on n{stages}, whose next stage carries no switched load.')
    out.append(f'* Each unit is the gate of a {unit_w:g}u/{unit_l:g}u nmos, sized for 500 ps of range at fast and')
    out.append('* steps under 25 ps at slow. A gate tracks the process and the drive, so the range at slow')
    out.append('* is 1.8 times that at fast, against 2.2 with cap_cmim units (wcs at slow, bcs at fast).')
    out.append('* The gate holds little charge below its threshold, so a unit slows a rising node less')
    out.append('* than a falling one. The odd and even nodes share every bit alike, so both edges of the')
    out.append('* line still match.')
    out.append(f'* {tg_n:g}u gates, because the off switches load every node at code 0. On twelve stages at')
    out.append('* slow 0.4u took 92 ps off code 0 against 0.6u, and 0.3u another 45 ps but lost 13% of')
    out.append('* the range to the switch resistance.')
    out.append(f'* the {ground_w:g}u device grounds an unselected plate so that it never floats')
    for k, bits in enumerate(slots(stages), start=1):
        for slot, bit in enumerate(bits):
            tag = f'{k}_{slot}'
            plate = f'plate{tag}'
            on, off = ('vss', 'vdd') if bit is None else (f'c{bit}', f'c{bit}b')
            out.append(mos(f'XTN{tag}', f'n{k}', on, plate, 'vss', 'n', tg_n))
            out.append(mos(f'XTP{tag}', f'n{k}', off, plate, 'vdd', 'p', tg_p))
            out.append(mos(f'XG{tag}', plate, off, 'vss', 'vss', 'n', ground_w))
            out.append(mos(f'XU{tag}', 'vss', plate, 'vss', 'vss', 'n', unit_w, unit_l))
    out.append('')
    out.append('* RESTORING BUFFER')
    out.append('* The splitter must see the same edge at every code, so an unloaded stage follows the chain.')
    last = f'n{stages}'
    for k in range(post):
        out += inverter(f'XR{k+1}', last, f'r{k+1}', wn, wp)
        last = f'r{k+1}'
    out.append('')
    out.append('* SPLITTER')
    out.append('* An always-on pass gate stands in for the inverter of the other branch, and the weak')
    out.append('* cross pair pulls the two crossings together.')
    out += inverter('XA1', last, 'pre_a', split_wn, split_wp)
    out.append(mos('XPGN', last, 'vdd', 'pre_b', 'vss', 'n', pass_n))
    out.append(mos('XPGP', last, 'vss', 'pre_b', 'vdd', 'p', pass_p))
    out += inverter('XK1', 'pre_a', 'pre_b', keep_wn, keep_wp)
    out += inverter('XK2', 'pre_b', 'pre_a', keep_wn, keep_wp)
    out.append('')
    out.append('* OUTPUTS')
    out.append('* each drives two slicer clocks of about 10 fF and the read_fifo clock, pmos 2.5x for equal edges')
    # out follows in, so the branches swap when the inversions up to the splitter are odd
    inversions = stages + post
    a_port, b_port = ('out', 'outb') if inversions % 2 == 0 else ('outb', 'out')
    out += inverter('XO1', 'pre_a', a_port, out_wn, out_wp)
    out += inverter('XO2', 'pre_b', b_port, out_wn, out_wp)
    out.append('')
    out.append('.ends dqs_delay')
    return '\n'.join(out) + '\n'

if __name__ == '__main__':
    kw = {}
    target = Path(__file__).resolve().parent.parent / 'dqs_delay.sp'
    for arg in sys.argv[1:]:
        key, value = arg.split('=')
        if key == 'target':
            target = Path(value)
        else:
            kw[key] = int(value) if key in ('post', 'stages') else float(value)
    text = '* Generated by circuits/generate/dqs_delay.py, do not edit\n' + build(**kw)
    target.write_text(text)
