import collections, math, os, re, sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SPICE = os.path.join(ROOT, "spice") + os.sep
SCRIPT = os.path.join(ROOT, "layout", "easvdr_core.tcl")
# NETLIST
FILES = ["power_stage.spice", "startup.spice", "comparator.spice", "driver.spice", "easvdr_core.spice"]

def read_lines(path):
    out = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if ";" in line:
            line = line.split(";")[0]
        if line.strip().startswith("*") or not line.strip():
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out

subckts = {}
for f in FILES:
    cur = None
    for line in read_lines(SPICE + f):
        tok = line.split()
        if tok[0].lower() == ".subckt":
            cur = (tok[1], tok[2:], [])
        elif tok[0].lower() == ".ends":
            subckts[cur[0]] = cur
            cur = None
        elif cur is not None and tok[0][0].lower() in "xc":
            cur[2].append(tok)

def flatten(name, prefix, netmap, out):
    _, ports, body = subckts[name]
    def net(n):
        if n in netmap:
            return netmap[n]
        return (prefix + n) if prefix else n
    for tok in body:
        if tok[0][0].lower() == "c":
            continue
        params = {}
        args = []
        for t in tok[1:]:
            if "=" in t:
                k, v = t.split("=")
                params[k.lower()] = v
            else:
                args.append(t)
        model = args[-1]
        nets = [net(n) for n in args[:-1]]
        inst = prefix + tok[0]
        if model.startswith("sky130_fd_pr__"):
            out.append(dict(name=inst, model=model, nets=nets, params=params))
        else:
            sub = subckts[model]
            flatten(model, inst + ".", dict(zip(sub[1], nets)), out)

devices = []
top = subckts["easvdr_core"]
flatten("easvdr_core", "", {p: p for p in top[1]}, devices)
byname = {d["name"]: d for d in devices}

def num(v):
    return float(v)

# DRAWN UNITS
def mos_units(d, wmax, use_nf=True):
    """Split a device into drawn units: (w_finger, nf) per unit, one unit per m."""
    w = num(d["params"]["w"]); l = num(d["params"]["l"])
    m = int(d["params"].get("m", 1))
    nf = int(d["params"].get("nf", 1)) if use_nf else 1
    n = max(nf, math.ceil(w / wmax - 1e-9))
    while round(w * 200) % n:
        n += 1
    return [dict(w=round(w / n, 4), l=l, nf=n) for _ in range(m)]

KIND = {"sky130_fd_pr__nfet_g5v0d10v5": "n", "sky130_fd_pr__nfet_05v0_nvt": "n",
        "sky130_fd_pr__pfet_g5v0d10v5": "p"}

PITCH_EXTRA = 0.29
STEP_GAP = 1.5          # diff edge to next diff edge beyond the gate riser column
TRACK_W = 0.4
WIDE_W = 2.0
WIDE = {"sw", "vout", "pgnd"}
TRACK_SPACE = 0.4
X0 = 8.0

def diff_width(nf, l):
    return nf * (l + PITCH_EXTRA) + PITCH_EXTRA

def unit_list(names, wmax, merge_m=False):
    out = []
    for n in names:
        d = byname[n]
        if merge_m:
            dd = dict(d); dd["params"] = dict(d["params"])
            m = int(dd["params"].pop("m", 1))
            dd["params"]["w"] = str(num(dd["params"]["w"]) * m)
            dd["params"]["nf"] = "1"
            us = mos_units(dd, wmax, use_nf=False)
        else:
            us = mos_units(d, wmax)
        for k, u in enumerate(us):
            out.append(dict(u, name=n + ("" if len(us) == 1 else "_%d" % k), dev=d))
    return out

def dummy(model, w, l, rail, tag):
    return dict(w=w, l=l, nf=1, name="dummy_" + tag,
                dev=dict(model=model, nets=[rail, rail, rail, rail]))

def blk(prefix, kind):
    out = []
    for d in devices:
        if not d["name"].startswith(prefix + "."):
            continue
        k = KIND.get(d["model"])
        if k == kind:
            out.append(d["name"])
    return out

def units_of(names, wmax=10.0, skip=()):
    return unit_list([n for n in names if n not in skip], wmax)

def split_units(name, n):
    d = byname[name]
    w = num(d["params"]["w"]) / n
    out = []
    for k in range(n):
        out += [dict(u, name="%s_%d" % (name, k), dev=d) for u in mos_units(dict(d, params=dict(d["params"], w=str(w))), 10.0)]
    return out

NF = "sky130_fd_pr__nfet_g5v0d10v5"; PF = "sky130_fd_pr__pfet_g5v0d10v5"; NV = "sky130_fd_pr__nfet_05v0_nvt"
def fmt(v):
    if isinstance(v, float):
        s = ("%.3f" % v).rstrip("0").rstrip(".")
        return s
    return str(v)


X0 = 8.0
STEP_GAP = 1.5
TRACK_W = 0.4
TRACK_SPACE = 0.4
TRUNK_GAP = 0.4
SEG_GAP = 1.2                      # between two nets sharing a track
WIDTH = {"sw": 2.0, "vout": 2.0, "pgnd": 2.0, "gn": 1.2, "gp": 1.2}
TRUNK_W = {"gn": 2.0, "gp": 2.0}
ROW_LIMIT = 200.0
RES_PITCH = 2.0
GATE_EXTRA = {"power_n": 1.2, "power_p": 1.2}
STRAPS = []
STRAP_W = 3.0
RES_H = 4.16                       # length added by the two end contacts

def res_unit(name, model, l):
    d = byname[name]
    return dict(kind="res", name=name, model=model, l=l, dev=d)

def unit_width(u):
    if u.get("kind") == "res":
        return u["l"] + RES_H + 2.5
    return diff_width(u["nf"], u["l"]) + STEP_GAP

def unit_terms(u, x, yb):
    if u.get("kind") == "res":
        a, b = u["dev"]["nets"][:2]
        length = u["l"] + RES_H
        return [(round(x + 1.08, 3), a), (round(x + length - 1.08, 3), b)]
    d, g, s = u["dev"]["nets"][:3]
    p = u["l"] + PITCH_EXTRA
    terms = [(round(x + 0.145 + k * p, 3), d if k % 2 == 0 else s) for k in range(u["nf"] + 1)]
    terms.append((round(x + diff_width(u["nf"], u["l"]) + 0.645, 3), g))
    return terms

SUPPLIES = {"vss", "vdda", "vdrv", "vout", "pgnd"}

def stem(u):
    """Gate key: a driver gate's instance, or a comparator device's name less its n/p suffix."""
    name = u["dev"]["name"]
    if name.startswith("xdriver"):
        return name.rsplit(".", 1)[0]
    return re.sub(r"_[np]([a-z]?)$", r"_\1", name)

def arrange(n_units, p_units, fixed_n=(), fixed_p=(), seed=1):
    """Gates in an order that keeps their nets short, each PMOS over its NMOS."""
    groups = collections.OrderedDict()
    if fixed_n:
        groups["common centroid n"] = {"n": list(fixed_n), "p": []}
    if fixed_p:
        groups["common centroid p"] = {"n": [], "p": list(fixed_p)}
    for kind, units in (("n", n_units), ("p", p_units)):
        for u in units:
            groups.setdefault(stem(u), {"n": [], "p": []})[kind].append(u)
    keys = list(groups)
    width = {k: max(sum(unit_width(u) for u in groups[k][kind]) for kind in "np") for k in keys}
    nets = {k: {n for kind in "np" for u in groups[k][kind] for n in u["dev"]["nets"][:3]} - SUPPLIES for k in keys}
    def cost(order):
        x = 0; centre = {}
        for k in order:
            centre[k] = x + width[k] / 2; x += width[k]
        span = collections.defaultdict(list)
        for k in order:
            for n in nets[k]:
                span[n].append(centre[k])
        return sum(max(v) - min(v) for v in span.values())
    order = keys[:]
    best = cost(order)
    for _ in range(6):
        improved = False
        for k in keys:
            i = order.index(k)
            rest = order[:i] + order[i + 1:]
            for j in range(len(rest) + 1):
                trial = rest[:j] + [k] + rest[j:]
                c = cost(trial)
                if c < best - 1e-9:
                    best, order, improved = c, trial, True
                    break
        if not improved:
            break
    return [(groups[k], width[k]) for k in order]

def pair_rows(name, arranged, body_p, limit=ROW_LIMIT):
    """NMOS rows facing up and PMOS rows facing down, split where a pair grows too long."""
    chunks = [[]]; acc = 0
    total = sum(w for _, w in arranged)
    parts = max(1, int(-(-total // limit)))
    for g, w in arranged:
        if acc + w > total / parts * len(chunks) + 1e-9 and chunks[-1] and len(chunks) < parts:
            chunks.append([])
        chunks[-1].append((g, w)); acc += w
    rows = []
    for c, chunk in enumerate(chunks):
        tag = "" if len(chunks) == 1 else "_" + "ab"[c]
        n_row = dict(name=name + "_n" + tag, kind="n", body="vss", dir="up", units=[], xs=[])
        p_row = dict(name=name + "_p" + tag, kind="p", body=body_p, dir="down", units=[], xs=[])
        x = X0
        for g, w in chunk:
            for kind, row in (("n", n_row), ("p", p_row)):
                xx = x
                for u in g[kind]:
                    row["units"].append(u); row["xs"].append(round(xx, 3)); xx += unit_width(u)
            x += w
        rows += [n_row, p_row]
    return rows

def rows_plan():
    power = []
    power.append(dict(name="power_n", kind="n", body="pgnd", dir="up", units=unit_list(
        ["xpower.xmn", "xstartup.xmnd", "xstartup.xmpd"], 10.0, merge_m=True)))
    power.append(dict(name="power_p", kind="p", body="vout", dir="down", units=unit_list(["xpower.xmp"], 10.0, merge_m=True)))
    seq = []
    for drv in ("xdriver_n", "xdriver_p"):
        seq += pair_rows(drv[1:], arrange(units_of(blk(drv, "n")), units_of(blk(drv, "p"))), "vdrv")
    seq.append(dict(name="resistors", kind="r", body="", dir="up"))
    # clamp: reference and wide units common-centroid
    r = units_of(["xstartup.xref"]); w = units_of(["xstartup.xwide"])
    half = "WWRWWWWRWW"
    cc = []; ri = wi = 0
    for c in half + half[::-1]:
        if c == "W":
            cc.append(w[wi]); wi += 1
        else:
            cc.append(r[ri]); ri += 1
    cc = [dummy(NF, 1, 1, "vss", "clamp_n0")] + cc + [dummy(NF, 1, 1, "vss", "clamp_n1")]
    seq += pair_rows("clamp", arrange(units_of(blk("xstartup", "n"), skip=("xstartup.xref", "xstartup.xwide", "xstartup.xmnd", "xstartup.xmpd")),
                                      units_of(blk("xstartup", "p")), fixed_n=cc), "vdda")
    # low-side turn-off detector: sense pair and source units common-centroid
    sense = split_units("xoff_n.xsense", 2)
    ref = units_of(["xoff_n.xref"])
    cc_n = [dummy(NF, 2, 1, "vss", "off_n_n0"), sense[0], ref[0], sense[1], dummy(NF, 2, 1, "vss", "off_n_n1")]
    u = {n: units_of([n])[0] for n in ("xoff_n.xsource_x1", "xoff_n.xsource_x2", "xoff_n.xsource_offset1",
                                        "xoff_n.xsource_offset2", "xoff_n.xsource_ref")}
    cc_p = [dummy(PF, 1, 1, "vdda", "off_n_p0"), u["xoff_n.xsource_x1"], u["xoff_n.xsource_offset1"], u["xoff_n.xsource_ref"],
            u["xoff_n.xsource_offset2"], u["xoff_n.xsource_x2"], dummy(PF, 1, 1, "vdda", "off_n_p1")]
    seq += pair_rows("off_n", arrange(units_of(blk("xoff_n", "n"), skip=("xoff_n.xsense", "xoff_n.xref")) + [res_unit("xoff_n.xfeedback", "res_xhigh_po_0p35", 27.0)],
                                      units_of(blk("xoff_n", "p"), skip=tuple(u)), fixed_n=cc_n, fixed_p=cc_p), "vdda")
    # high-side turn-off detector: sink units common-centroid around the mirror diode
    names = ["xoff_p.xsink_x1", "xoff_p.xsink_offset1", "xoff_p.xsink_x2", "xoff_p.xmirror", "xoff_p.xsink_x3",
             "xoff_p.xsink_offset2", "xoff_p.xsink_x4"]
    cc_n = [dummy(NF, 5, 1, "vss", "off_p_n0")] + units_of(names) + [dummy(NF, 5, 1, "vss", "off_p_n1")]
    seq += pair_rows("off_p", arrange(units_of(blk("xoff_p", "n"), skip=tuple(names)) + [res_unit("xoff_p.xfeedback", "res_high_po_0p35", 80.0)],
                                      units_of(blk("xoff_p", "p"), skip=("xoff_p.xsense",)), fixed_n=cc_n), "vdda",
                     limit=1.5 * ROW_LIMIT)  # one pair of rows, so the sink group keeps PMOS above it
    seq.append(dict(name="sense_p", kind="p", body="sw_sense", dir="up", units=units_of(["xoff_p.xsense", "xon_p.xswitch_armed"])))
    # high-side turn-on detector: native follower, floor and sense interleaved
    fo = split_units("xon_p.xfollow", 2); fl = split_units("xon_p.xfollow_floor", 2); se = split_units("xon_p.xsense", 2)
    cc_n = [dummy(NV, 5, 1, "vss", "on_p_n0"), fo[0], se[0], fl[0], fl[1], se[1], fo[1], dummy(NV, 5, 1, "vss", "on_p_n1")]
    seq += pair_rows("on_p", arrange(units_of(blk("xon_p", "n"), skip=("xon_p.xfollow", "xon_p.xfollow_floor", "xon_p.xsense")) + [res_unit("xon_p.xres_boost", "res_high_po_0p35", 100.0)],
                                     units_of(blk("xon_p", "p"), skip=("xon_p.xswitch_armed",)), fixed_n=cc_n), "vdda")
    # low-side turn-on detector and the bias diodes
    seq += pair_rows("on_n", arrange(units_of(["xbias.xdiode_n"] + blk("xon_n", "n")) + [res_unit("xon_n.xbias_res", "res_high_po_0p35", 40.0)],
                                     units_of(["xbias.xdiode_p"] + blk("xon_n", "p"))), "vdda")
    seq.append(dict(name="capacitors", kind="c", body="", dir="up"))
    return power, seq

def paired(n_units, p_units):
    """Stacks each gate's NMOS under its PMOS, gate by gate."""
    groups = collections.OrderedDict()
    for kind, units in (("n", n_units), ("p", p_units)):
        for u in units:
            key = u["dev"]["name"].rsplit(".", 1)[0]
            groups.setdefault(key, {"n": [], "p": []})[kind].append(u)
    rows = {"n": dict(units=[], xs=[]), "p": dict(units=[], xs=[])}
    x = X0
    for key, g in groups.items():
        width = 0
        for kind in ("n", "p"):
            xx = x
            for u in g[kind]:
                rows[kind]["units"].append(u); rows[kind]["xs"].append(round(xx, 3))
                xx += unit_width(u)
            width = max(width, xx - x)
        x += width
    return rows["n"], rows["p"]

def pack(seq):
    out = []
    for r in seq:
        if r["kind"] == "r" or r.get("fixed"):
            out.append(r); continue
        total = sum(unit_width(u) for u in r["units"])
        if out and out[-1]["kind"] == r["kind"] and out[-1]["body"] == r["body"] and \
                sum(unit_width(u) for u in out[-1]["units"]) + total <= ROW_LIMIT:
            out[-1]["units"] = out[-1]["units"] + r["units"]
            out[-1]["name"] += "+" + r["name"]
            continue
        if total > ROW_LIMIT:
            acc = 0; k = len(r["units"])
            for i, u in enumerate(r["units"]):
                acc += unit_width(u)
                if acc > total / 2:
                    k = i; break
            out.append(dict(r, name=r["name"] + "_a", units=r["units"][:k]))
            out.append(dict(r, name=r["name"] + "_b", units=r["units"][k:]))
        else:
            out.append(dict(r))
    return out

LONG_RESISTORS = [  # name, model, segments
    ("xstartup.xstring_res", "sky130_fd_pr__res_high_po_0p35", [50.0] * 70),
    ("xstartup.xdegen", "sky130_fd_pr__res_high_po_0p35", [50.0] * 26 + [40.0]),
]
CAPS = ["xon_n.xcouple", "xon_n.xcap_line", "xoff_n.xcap_a", "xon_p.xcap_level", "xon_p.xcap_floor",
        "xon_p.xcap_late", "xon_p.xcap_hold", "xoff_p.xcap_a", "xon_p.xcap_boost", "xon_p.xcouple_boost"]

def build():
    power, ctrl = rows_plan()
    G = [1.5, 1.5, None, None]
    P = [4.5, 4.5, None, None]
    rows = []        # geometry per row, y filled later
    units = []
    res_out = []
    channels = collections.OrderedDict()
    max_x = 0
    for r in power + ctrl:
        ch = dict(name=r["name"], taps=[], stubs=[])
        channels[r["name"]] = ch
        r["channel"] = ch["name"]
        if r["kind"] == "c":
            rows.append(dict(name=r["name"], kind="c", body="", height=0.0, x_end=X0, dir="up", channel=r["channel"]))
        elif r["kind"] == "r":
            x = X0
            for name, model, segs in LONG_RESISTORS:
                a, b = byname[name]["nets"][:2]
                n = len(segs)
                xs = [x + k * RES_PITCH for k in range(n)]
                ch["taps"].append((round(xs[0] + 1.0, 3), a))
                last_top_free = (n - 1) % 2 == 0
                ch["taps"].append((round(xs[-1] + (0 if last_top_free else 1.0), 3), b))
                res_out.append([name, model, round(x, 3), None, segs, a, b])
                x += n * RES_PITCH + 2.0
            height = max(l for _, _, segs in LONG_RESISTORS for l in segs) - 0.16 + 4.32
            rows.append(dict(name=r["name"], kind="r", body="", height=height + 0.5, x_end=x, dir="up", channel=r["channel"]))
        else:
            x = X0
            ch["taps"].append((X0 - 1.0, r["body"]))
            placed = []
            for k, u in enumerate(r["units"]):
                if "xs" in r:
                    x = r["xs"][k]
                placed.append((u, round(x, 3)))
                ch["taps"] += unit_terms(u, x, 0)
                x += unit_width(u)
            wmax = max(u["w"] for u in r["units"] if u.get("kind") != "res")
            rows.append(dict(name=r["name"], kind=r["kind"], body=r["body"], height=1.0 + wmax + 0.5 + GATE_EXTRA.get(r["name"], 0),
                             x_end=x, placed=placed, dir=r["dir"], channel=r["channel"], wmax=wmax))
        max_x = max(max_x, x)
    # extra taps: guard ring riser, pgnd ring stack
    first_ctrl = power[-1]["name"]
    guard_channel = rows[len(power)]["channel"]
    channels[guard_channel]["taps"].append((G[0], "vdda"))
    channels["power_n"]["taps"].append((P[0], "pgnd"))
    # caps on top of the last row, reaching down into its channel
    cap_channel = rows[-1]["channel"]
    x = X0; caps = []
    for name in CAPS:
        d = byname[name]
        W = num(d["params"]["w"]); L = num(d["params"]["l"])
        c1, c0 = d["nets"]
        top_x = round(x + 0.2 + W / 2, 3)
        bot_x = round(x + W + 1.86 - 0.26, 3)
        channels[cap_channel]["taps"] += [(top_x, c1), (bot_x, c0)]
        channels[cap_channel]["stubs"] += [top_x, bot_x]
        caps.append([name, round(x, 3), None, W, L, c1, c0, top_x, bot_x])
        x += W + 1.86 + 3.0
    max_x = max(max_x, x)
    # trunks
    where = collections.defaultdict(list)
    for cname, c in channels.items():
        for xx, net in c["taps"]:
            where[net].append((cname, xx))
    index = {name: i for i, name in enumerate(channels)}
    last = len(channels) - 1
    reserved = []    # x, half width, first and last channel index
    for c in channels.values():
        reserved += [(s, 0.3, index[c["name"]], last + 1) for s in c["stubs"]]
    reserved += [(X0 - 1.0, 1.2, 0, last + 1), (G[0], 1.2, 0, last + 1), (P[0], 1.2, 0, last + 1)]
    for _, sx in STRAPS:
        reserved.append((sx, STRAP_W / 2, 0, 1))
    trunks = {}
    nets = sorted([n for n in where if len({c for c, _ in where[n]}) > 1], key=lambda n: (-len(where[n]), n))
    for n in nets:
        xs = sorted(xx for _, xx in where[n])
        lo = min(index[c] for c, _ in where[n]); hi = max(index[c] for c, _ in where[n])
        pref = xs[len(xs) // 2]
        half = TRUNK_W.get(n, 0.4) / 2
        best = None
        for k in range(0, 8000):
            for cand in (pref + k * 0.25, pref - k * 0.25):
                cand = round(cand * 4) / 4
                if cand < X0 + 0.5 or cand > max_x:
                    continue
                if any(abs(cand - ux) < uh + half + TRUNK_GAP and not (hi < a or lo > b) for ux, uh, a, b in reserved):
                    continue
                best = cand; break
            if best is not None:
                break
        if best is None:
            raise SystemExit("no trunk slot for %s (%d trunks so far)" % (n, len(trunks)))
        reserved.append((best, half, lo, hi))
        trunks[n] = best
    # track intervals and left-edge packing
    for cname, c in channels.items():
        spans = collections.OrderedDict()
        for xx, net in c["taps"]:
            spans.setdefault(net, []).append(xx)
        for net in spans:
            if net in trunks:
                spans[net].append(trunks[net])
                half = TRUNK_W.get(net, 0.4) / 2
                spans[net] += [trunks[net] - half, trunks[net] + half]
            if cname.startswith("power"):
                for sn, sx in STRAPS:
                    if sn == net:
                        spans[net] += [sx - STRAP_W / 2, sx + STRAP_W / 2]
        intervals = {net: (min(v) - 0.35, max(v) + 0.35) for net, v in spans.items()}
        lanes = []           # [width, [(x0, x1, net)]]
        for net, (a, b) in sorted(intervals.items(), key=lambda t: (t[1][0], t[0])):
            wdt = WIDTH.get(net, TRACK_W)
            lane = None
            if wdt == TRACK_W:
                for ln in lanes:
                    if ln[0] == TRACK_W and ln[1][-1][1] + SEG_GAP <= a:
                        lane = ln; break
            if lane is None:
                lane = [wdt, []]; lanes.append(lane)
            lane[1].append((a, b, net))
        c["lanes"] = lanes
    # vertical positions
    def place_lanes(c, yy):
        c["track_y"] = {}
        c["tracks"] = []
        for wdt, segs in c["lanes"]:
            yc = yy + wdt / 2
            for a, b, net in segs:
                c["track_y"][net] = yc
                c["tracks"].append((c["name"], net, round(yc, 3), wdt, round(a, 3), round(b, 3)))
            yy += wdt + TRACK_SPACE
        c["top"] = yy
        return yy
    y = 7.0
    for i, r in enumerate(rows):
        if i == len(power):
            P[3] = y
            G[3] = P[3] + 3.0
            y = G[3] + 1.3 + 3.0
        if r["dir"] == "up":
            r["y0"] = y
            r["yb"] = y + 1.0 if r["kind"] != "r" else y + 0.5
            r["top"] = y + r["height"]
            yy = place_lanes(channels[r["name"]], r["top"] + 0.5)
            if i + 1 < len(rows) and rows[i + 1]["dir"] == "down":
                # the PMOS row's own tracks sit just above, so no riser of one row
                # runs past a track of the other
                yy = place_lanes(channels[rows[i + 1]["name"]], yy + 0.2)
                y = max(yy, r["top"] + 2.5) + 0.5
            else:
                y = max(yy + 1.5, r["top"] + 4.0)
        else:
            r["yb"] = y + 0.5 + GATE_EXTRA.get(r["name"], 0)
            r["y0"] = r["yb"] + r["wmax"] + 1.0
            r["top"] = r["y0"] + 1.0
            y = r["y0"] + 3.0
            if i + 1 < len(rows) and rows[i + 1]["kind"] == "p":
                y += 2.0
    ycap = channels[cap_channel]["top"] + 1.0
    for cp in caps:
        cp[2] = round(ycap, 3)
    for ro in res_out:
        ro[3] = round(next(r["yb"] for r in rows if r["kind"] == "r"), 3)
    tracks = [t for c in channels.values() for t in c["tracks"]]
    trunk_out = []
    for n, xx in trunks.items():
        ys = [t[2] for t in tracks if t[1] == n]
        trunk_out.append((n, xx, min(ys), max(ys), TRUNK_W.get(n, 0.4)))
    pw = max(r["x_end"] for r in rows[:len(power)]) + 3.0
    return dict(rows=rows, tracks=tracks, trunks=trunk_out, res=res_out, caps=caps, G=G, P=P, pw=pw,
                guard_channel=guard_channel, max_x=max_x, ycap=ycap)

def emit():
    b = build()
    L = []
    L.append("# PLACEMENT AND TRACKS")
    L.append("# Each transistor stands in a row with its fingers vertical. Every source and")
    L.append("# drain stripe and every gate has its own metal2 riser to a metal3 track in a")
    L.append("# channel. An NMOS row faces up into the channel above it and the PMOS row of")
    L.append("# the same block faces down into the same channel, each gate's PMOS over its")
    L.append("# NMOS. Nets that meet in more than one channel are joined by a vertical")
    L.append("# metal4 trunk. The comparators' resistors lie on their side in the NMOS")
    L.append("# rows, the clamp's long resistors stand in a row of their own, and the MIM")
    L.append("# capacitors sit on top, reaching down into the last channel on metal4.")
    L.append("# Units are um.")
    L.append("")
    L.append("# ROWS: name kind body channel direction tap_y diff_y top end_x")
    L.append("set rows {")
    for r in b["rows"]:
        L.append("    {%s}" % " ".join(fmt(round(r[k], 3)) if isinstance(r[k], float) else fmt(r[k])
                                       for k in ("name", "kind", "body", "channel", "dir", "y0", "yb", "top", "x_end")))
    L.append("}")
    L.append("")
    L.append("# TRANSISTORS: row name model x w l nf drain gate source")
    L.append("set transistors {")
    first = True
    for r in b["rows"]:
        if r["kind"] in ("r", "c"):
            continue
        if not first:
            L.append("")
        first = False
        for u, x in r["placed"]:
            if u.get("kind") == "res":
                continue
            d = u["dev"]
            L.append("    {%s %s %s %s %s %s %d %s}" % (r["name"], u["name"], d["model"].replace("sky130_fd_pr__", ""),
                     fmt(x), fmt(u["w"]), fmt(u["l"]), u["nf"], " ".join(d["nets"][:3])))
    L.append("}")
    L.append("")
    L.append("# RESISTORS ON THEIR SIDE: row name model x l first_end last_end")
    L.append("set flat_resistors {")
    for r in b["rows"]:
        if r["kind"] in ("r", "c"):
            continue
        for u, x in r["placed"]:
            if u.get("kind") == "res":
                a, bb = u["dev"]["nets"][:2]
                L.append("    {%s %s %s %s %s %s %s}" % (r["name"], u["name"], u["model"], fmt(x), fmt(u["l"]), a, bb))
    L.append("}")
    L.append("")
    L.append("# STANDING RESISTORS: name model x y {{count length} ...} first_end last_end")
    L.append("set resistors {")
    for name, model, x, yb, segs, a, bb in b["res"]:
        runs = []
        for l in segs:
            if runs and runs[-1][1] == l:
                runs[-1][0] += 1
            else:
                runs.append([1, l])
        seg = "{" + " ".join("{%d %s}" % (c, fmt(l)) for c, l in runs) + "}"
        L.append("    {%s %s %s %s %s %s %s}" % (name, model.replace("sky130_fd_pr__", ""), fmt(x), fmt(yb), seg, a, bb))
    L.append("}")
    L.append("")
    L.append("# CAPACITORS: name x y w l top bottom top_stub_x bottom_stub_x")
    L.append("set capacitors {")
    for name, x, y, W, Lc, c1, c0, tx, bx in b["caps"]:
        L.append("    {%s %s %s %s %s %s %s %s %s}" % (name, fmt(x), fmt(y), fmt(W), fmt(Lc), c1, c0, fmt(tx), fmt(bx)))
    L.append("}")
    L.append("")
    L.append("# TRACKS: channel net y width x0 x1")
    L.append("set tracks {")
    cur = None
    for t in b["tracks"]:
        if t[0] != cur:
            if cur is not None:
                L.append("")
            cur = t[0]
        L.append("    {%s}" % " ".join(fmt(v) for v in t))
    L.append("}")
    L.append("")
    L.append("# TRUNKS: net x y0 y1 width")
    L.append("set trunks {")
    for t in sorted(b["trunks"], key=lambda t: t[1]):
        L.append("    {%s}" % " ".join(fmt(v) for v in t))
    L.append("}")
    L.append("")
    G, P = b["G"], b["P"]
    L.append("set pgnd_ring {%s %s %s %s}" % (fmt(P[0]), fmt(P[1]), fmt(b["pw"]), fmt(round(P[3], 3))))
    L.append("set guard_ring {%s %s %s %s}" % (fmt(G[0]), fmt(G[1]), fmt(b["pw"] + 3.0), fmt(round(G[3], 3))))
    L.append("set guard_channel %s" % b["guard_channel"])
    L.append("set pgnd_channel power_n")
    L.append("set cap_channel %s" % b["rows"][-1]["name"])
    L.append("set gate_extra {%s}" % " ".join("%s %s" % (k, fmt(v)) for k, v in GATE_EXTRA.items()))
    return "\n".join(L) + "\n"

# The tables sit between these two lines of the script and are rewritten in place.
BEGIN = "# TABLES, written by layout/plan.py from spice/\n"
END = "# END OF TABLES\n"


def write_tables():
    text = open(SCRIPT).read()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit("plan: the table markers are missing from " + SCRIPT)
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    tables = emit()
    with open(SCRIPT, "w") as out:
        out.write(head + BEGIN + tables + END + tail)


if __name__ == "__main__":
    write_tables()
