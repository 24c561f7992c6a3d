"""Merge parallel transistor fingers of the extracted np_csa.

Reads Magic's flat extraction (build/extracted/np_csa.spice) and writes
build/extracted/np_csa_merged.spice, in which the fingers of one transistor
(same nets, model, w and l; drain and source in either order) are one
instance with m. Every capacitor and resistor is kept as extracted.
"""

import argparse
import collections
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    """A SPICE number with its scale suffix."""
    text = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * SCALE[suffix]
    return float(text)


def merge(lines):
    """Return the netlist's lines with parallel fingers merged."""
    groups = collections.OrderedDict()
    out = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "fet" not in line:
            out.append(line)
            continue
        nodes, model = words[1:5], words[5]
        params = dict(w.split("=") for w in words[6:])
        if "m" in params:
            raise ValueError(f"merge: {words[0]} already has m")
        drain, gate, source, body = nodes
        key = (min(drain, source), gate, max(drain, source), body, model,
               params["w"], params["l"])
        if key not in groups:
            groups[key] = {"first": len(out), "nodes": nodes, "model": model, "fingers": []}
            out.append(None)
        groups[key]["fingers"].append(params)
    for key, group in groups.items():
        fingers = group["fingers"]
        # junction areas and perimeters per finger, as ngspice's m expects
        mean = {k: sum(number(f[k]) for f in fingers) / len(fingers)
                for k in ("ad", "as", "pd", "ps")}
        name = "XM%d" % group["first"]
        out[group["first"]] = (f"{name} {' '.join(group['nodes'])} {group['model']} "
                               f"ad={mean['ad']:.4g} pd={mean['pd']:.4g} as={mean['as']:.4g} "
                               f"ps={mean['ps']:.4g} w={key[5]} l={key[6]} m={len(fingers)}")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", nargs="?", default=os.path.join(ROOT, "build", "extracted", "np_csa.spice"))
    parser.add_argument("target", nargs="?", default=os.path.join(ROOT, "build", "extracted", "np_csa_merged.spice"))
    args = parser.parse_args()
    if not os.path.exists(args.source):
        sys.exit(f"merge: {args.source} is missing; run signoff extract first")
    lines = open(args.source).read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge: {args.source} holds no subcircuit")
    merged = merge(lines)
    before = sum(1 for l in lines if l.upper().startswith("X") and "fet" in l)
    after = sum(1 for l in merged if l.upper().startswith("X") and "fet" in l)
    with open(args.target, "w") as out:
        out.write("* np_csa, extracted by Magic, parallel fingers merged by layout/merge_fingers.py\n")
        out.write("\n".join(l for l in merged if not l.startswith("* np_csa, extracted")) + "\n")
    print(f"merge: {before} fingers into {after} transistors, {args.target}")


if __name__ == "__main__":
    main()
