import sys
HOLD, LEAD, SETTLE = 10e-6, 10e-6, 6e-6
LEVELS = [0, 0.25, 0.5, 0.75, 1]
# tag, en, sel, pin levels as function of step level x
PHASES = [
    ('ulo_a', 1, 0, lambda x: [0, x, x, x]),
    ('uhi_a', 1, 0, lambda x: [1, x, x, x]),
    ('sel_a', 1, 0, lambda x: [x, 0, 0, 0]),
    ('ulo_b', 1, 3, lambda x: [x, x, x, 0]),
    ('uhi_b', 1, 3, lambda x: [x, x, x, 1]),
    ('sel_b', 1, 3, lambda x: [0, 0, 0, x]),
    ('pd', 0, 0, lambda x: [x, x, x, x]),
]
EDGE = 1e-9

def us(t):
    return f"{t * 1e6:.6g}u"

def pwl(values):
    """values: list of (start, level) held until the next start"""
    points = []
    last = None
    for start, level in values:
        if last is None:
            points.append(f"0 {level}")
        elif level != last:
            points.append(f"{us(start)} {last}")
            points.append(f"{us(start + EDGE)} {level}")
        last = level
    return "pwl(" + " ".join(points) + ")"

def level(fraction):
    return {0: '0', 1: '{vdd}'}.get(fraction, f"{{{fraction}*vdd}}")

steps = [(LEAD + HOLD * (5 * k + j), tag, en, sel, fn(x), j)
         for k, (tag, en, sel, fn) in enumerate(PHASES) for j, x in enumerate(LEVELS)]
stop = LEAD + HOLD * len(steps)

lines = ["input leakage of every pin, all modes", "* Written by benches/make_leak_deck.py; change the script, not this deck.", "", ".include ../spice/lucamux.spice",
         ".include sg13g2_stdcell.spice", "", "* SUPPLY AND LOAD", "vvdd vdd 0 {vdd}", "vvss vss 0 0",
         "cout out vss 2p", ""]
lines.append("* PINS THROUGH 10 KOHM")
for p in range(4):
    seq = [(0, '0')] + [(s, level(levels[p])) for s, _, _, _, levels, _ in steps]
    lines.append(f"vin{p} drive{p} 0 {pwl(seq)}")
    lines.append(f"rin{p} drive{p} in{p} 10k")
lines.append("")
lines.append("* CONTROLS THROUGH KIT BUFFERS")
ctrl = {
    'en': [(0, '{vdd}')] + [(s, '{vdd}' if en else '0') for s, _, en, _, _, _ in steps],
    'sel1': [(0, '0')] + [(s, '{vdd}' if sel & 2 else '0') for s, _, _, sel, _, _ in steps],
    'sel0': [(0, '0')] + [(s, '{vdd}' if sel & 1 else '0') for s, _, _, sel, _, _ in steps],
}
for name, seq in ctrl.items():
    lines.append(f"v{name} {name}_src 0 {pwl(seq)}")
    lines.append(f"xbuf_{name} {name} {name}_src vdd vss sg13g2_buf_1")
lines.append("")
lines.append("* BENCH REFERENCE, STOPPED IN POWER-DOWN")
lines.append(f"ibias vdd ibias {pwl([(0, '2u')] + [(s, '2u' if en else '0') for s, _, en, _, _, _ in steps])}")
lines.append("")
lines.append("xdut in0 in1 in2 in3 out ibias en sel1 sel0 vdd vss lucamux")
lines.append("")
lines.append(f".tran 20n {us(stop)}")
lines.append("")
lines.append("* PIN CURRENT, LAST 4 US OF EACH STEP")
for start, tag, _, _, _, j in steps:
    for p in range(4):
        lines.append(f".meas tran i_in{p}_{tag}_{j} avg i(vin{p}) from={us(start + SETTLE)} to={us(start + HOLD)}")
lines.append("")
lines.append("* LARGEST MAGNITUDE BY PIN ROLE")
def mx(terms):
    while len(terms) > 1:
        terms = [f"max({terms[i]},{terms[i + 1]})" if i + 1 < len(terms) else terms[i] for i in range(0, len(terms), 2)]
    return terms[0]
roles = {}
for start, tag, en, sel, levels, j in steps:
    for p in range(4):
        if not en:
            role = 'powerdown'
        elif p == sel:
            role = 'selected'
        elif tag.startswith('ulo') or tag.startswith('sel'):
            role = 'unselected_sel_low' if tag.startswith('ulo') else 'unselected_sel_swept'
        else:
            role = 'unselected_sel_high'
        roles.setdefault((tag, role), []).append(f"abs(i_in{p}_{tag}_{j})")
for (tag, role), terms in roles.items():
    lines.append(f".meas tran m_{tag}_{role} param='{mx(terms)}'")
cases = {}
for (tag, role) in roles:
    cases.setdefault(role, []).append(f"m_{tag}_{role}")
for role, terms in cases.items():
    lines.append(f".meas tran i_{role}_max_na param='1e9*{mx(terms)}'")
lines.append(f".meas tran i_pin_max_na param='{mx([f'i_{c}_max_na' for c in cases])}'")
lines.append("")
lines.append("* DEVICE SHARES OF PIN 0 AT 0 V, unselected beside a selected pin at vdd and selected")
DEVICES = [("hv_pmos", "xesd0.xm2", "sg13_hv_pmos"), ("hv_nmos", "xesd0.xm1", "sg13_hv_nmos"),
           ("lv_pmos", "xesd0.xm4", "sg13_lv_pmos"), ("lv_nmos", "xesd0.xm3", "sg13_lv_nmos"),
           ("outer_nmos", "xmux.x0.xm1", "sg13_lv_nmos"), ("outer_pmos", "xmux.x0.xm2", "sg13_lv_pmos")]
for _, path, model in DEVICES:
    lines.append(f".save @n.xdut.{path}.n{model}[ids]")
lines.append(".save i(vin0) i(vin1) i(vin2) i(vin3)")
for case, phase in (("unselected", "uhi_b"), ("selected", "sel_a")):
    start = next(s for s, tag, _, _, _, j in steps if tag == phase and j == 0)
    for name, path, model in DEVICES:
        lines.append(f".meas tran d_{case}_{name} avg @n.xdut.{path}.n{model}[ids] from={us(start + SETTLE)} to={us(start + HOLD)}")
        lines.append(f".meas tran share_{case}_{name}_na param='abs(d_{case}_{name})*1e9'")
lines.append("")
lines.append(".end")
text = "\n".join(lines) + "\n"
# wrap long pwl lines
out = []
for line in text.split("\n"):
    if "pwl(" in line and len(line) > 110:
        head, body = line.split("pwl(", 1)
        words = body.split(" ")
        pairs = [" ".join(words[i:i + 2]) for i in range(0, len(words), 2)]
        chunk, first = [], True
        for pair in pairs:
            chunk.append(pair)
            if len(chunk) == 6:
                out.append((head + "pwl(" if first else "+ ") + " ".join(chunk)); chunk, first = [], False
        if chunk:
            out.append((head + "pwl(" if first else "+ ") + " ".join(chunk))
    else:
        out.append(line)
open(sys.argv[1], 'w').write("\n".join(out) + "\n")
