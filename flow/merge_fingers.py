#!/usr/bin/env python3
"""Write the equal parallel fingers of a Magic extraction as one device with m.

Magic writes each finger of a drawn multi-finger transistor as a device of its own, and ngspice
then evaluates the model once for each finger. Fingers that are equal in every respect (model,
gate, bulk, the two nets they join, length, width, junction areas and perimeters, with a finger
drawn the other way round counted with its drain and source exchanged) are written as the first
of them with m = their count: the model is evaluated once and its currents and charges multiplied,
which is exact. The end fingers of a row, whose junctions differ, stay devices of their own. The
kit's ng is not used: with ng fingers the model takes another geometry for the junctions and
overlaps, and its capacitances differ from those of the fingers apart. Every other line (wiring
capacitance, resistors, subcircuit lines, comments) is kept as it is, in its place.

    python3 flow/merge_fingers.py IN.spice OUT.spice
"""
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
NEEDED = ("w", "l", "as", "ad", "ps", "pd")


def number(text):
    m = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?",
                     text.lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m[1]) * SCALE.get(m[2] or "", 1.0)


def device(line):
    """A kit MOS line as a dict with its drain and source (and their junctions) in one order, or
    None for any other line. Its values stay the strings of the line; each is checked as a number."""
    t = line.split()
    if not (t and t[0][0] in "Xx" and len(t) > 5 and t[5].lower() in MOS):
        return None
    name, d, g, s, b, model = t[:6]
    p = {}
    for item in t[6:]:
        if "=" not in item:
            raise ValueError(f"unparsed device parameter {item!r} in: {line}")
        k, v = item.split("=", 1)
        p[k.lower()] = v
    missing = [k for k in NEEDED if k not in p]
    if missing:
        raise ValueError(f"device without {', '.join(missing)}: {line}")
    for k in NEEDED:
        number(p[k])
    if number(p.get("m", "1")) != 1:
        raise ValueError(f"device with m: {line}")
    ng = int(p.get("ng", "1"))
    if s < d:                                  # each pair of nets in one order
        d, s = s, d
        p["ad"], p["as"], p["pd"], p["ps"] = p["as"], p["ad"], p["ps"], p["pd"]
    dev = dict(name=name, d=d, g=g, s=s, b=b, model=model, ng=ng, pre=p.get("pre_layout"),
               **{k: p[k] for k in NEEDED})
    dev["key"] = (model.lower(), g, b, d, s, ng, p.get("pre_layout"), *(p[k] for k in NEEDED))
    return dev


def merge(lines):
    """The lines with each group of parallel fingers written once, where its first finger stood."""
    order, groups = [], {}
    for line in lines:
        dev = device(line)
        if dev is None:
            order.append(line)
        elif dev["key"] in groups:
            groups[dev["key"]].append(dev)
        else:
            groups[dev["key"]] = [dev]
            order.append(dev["key"])
    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        devs = groups[item]
        f = devs[0]
        if len(devs) > 1:
            out.append(f"* {f['name']}: {len(devs)} equal drawn fingers, "
                       + " ".join(x["name"] for x in devs[1:]) + " written as its m")
        pre = f" pre_layout={f['pre']}" if f["pre"] is not None else ""
        ng = f" ng={f['ng']}" if f["ng"] != 1 else ""
        out.append(f"{f['name']} {f['d']} {f['g']} {f['s']} {f['b']} {f['model']} "
                   f"ad={f['ad']} pd={f['pd']} as={f['as']} ps={f['ps']} "
                   f"w={f['w']} l={f['l']}{ng} m={len(devs)}{pre}")
    return out


def main(src, dst):
    with open(src) as f:
        lines = f.read().split("\n")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"merge_fingers: no .subckt in {src}")
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"merge_fingers: continuation lines in {src} are not read")
    out = merge(lines)
    with open(dst, "w") as f:
        f.write(f"* written by flow/merge_fingers.py from {src}\n" + "\n".join(out))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
