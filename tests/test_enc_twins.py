"""Every res_xhigh_po body in the channel has its noise twin in the ENC bench."""

import pathlib
import re

ROOT = pathlib.Path(__file__).parent.parent


def logical_lines(path):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse(paths):
    """Subcircuits: name -> (ports, [(instance, nodes, model, params)])."""
    cells, top, current = {}, [], None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                cells[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                entry = (keyword, nodes[:-1], nodes[-1], params)
                (cells[current][1] if current else top).append(entry)
    return cells, top


def resolve(node, path, bindings):
    if node in bindings:
        return bindings[node]
    if node in ("0", "gnd"):
        return "0"
    return f"{path}.{node}" if path else node


def xhigh_bodies(cells, instances, path="", bindings=None):
    """(sorted end nodes, w, l) of every res_xhigh_po below the given instances."""
    bindings = bindings or {}
    found = []
    for name, nodes, model, params in instances:
        if model == "sky130_fd_pr__res_xhigh_po":
            ends = sorted(resolve(n, path, bindings) for n in nodes[:2])
            found.append((tuple(ends), float(params["w"]), float(params["l"])))
        elif model in cells:
            ports, children = cells[model]
            inner = {port: resolve(n, path, bindings) for port, n in zip(ports, nodes)}
            child_path = f"{path}.{name}" if path else name
            found += xhigh_bodies(cells, children, child_path, inner)
    return found


def instance_paths(cells, cell, path):
    """Instance path of every device and subcircuit below one cell."""
    paths = []
    for name, _, model, _ in cells[cell][1]:
        child = f"{path}.{name}"
        paths.append(child)
        if model in cells:
            paths += instance_paths(cells, model, child)
    return paths


def twin_mismatch(bench):
    """res_xhigh_po bodies of the bench's channel without a twin, and twins without a body."""
    netlists = sorted((ROOT / "netlist").glob("*.spice"))
    cells, _ = parse(netlists)
    _, top = parse([bench])
    channel = [entry for entry in top if entry[2] == "np_channel"]
    assert len(channel) == 1, f"{bench} holds {len(channel)} np_channel instances"
    bodies = sorted(xhigh_bodies(cells, channel))
    assert bodies, "no res_xhigh_po found in the channel"
    twins = sorted((tuple(sorted(nodes[:2])), float(params["w"]), float(params["l"]))
                   for _, nodes, model, params in top if model == "np_noise_xhigh")
    missing = [body for body in bodies if body not in twins]
    extra = [twin for twin in twins if twin not in bodies]
    return missing, extra


def test_every_xhigh_body_has_a_noise_twin():
    assert twin_mismatch(ROOT / "bench" / "enc.spice") == ([], [])


def test_the_twin_check_catches_a_removed_twin(tmp_path):
    lines = (ROOT / "bench" / "enc.spice").read_text().splitlines()
    removed = next(line for line in lines if line.upper().startswith("XNSF3 "))
    bench = tmp_path / "enc.spice"
    bench.write_text("\n".join(line for line in lines if line != removed) + "\n")
    missing, extra = twin_mismatch(bench)
    words = removed.split()
    assert missing == [(tuple(sorted(words[1:3])), 0.35, 339.0)]
    assert extra == []


def test_the_twin_check_catches_a_twin_of_the_wrong_length(tmp_path):
    text = (ROOT / "bench" / "enc.spice").read_text()
    changed = text.replace("XNRF7 xdut.xcsa.rf6 xdut.xcsa.rf7 np_noise_xhigh w=0.35 l=339",
                           "XNRF7 xdut.xcsa.rf6 xdut.xcsa.rf7 np_noise_xhigh w=0.35 l=33.9")
    assert changed != text
    bench = tmp_path / "enc.spice"
    bench.write_text(changed)
    missing, extra = twin_mismatch(bench)
    assert missing == [(("xdut.xcsa.rf6", "xdut.xcsa.rf7"), 0.35, 339.0)]
    assert extra == [(("xdut.xcsa.rf6", "xdut.xcsa.rf7"), 0.35, 33.9)]
