"""Terminal stress of every device in the generator, and the substrate current of the pump.

Run by signoff as a command bench. It reads the cells that signoff simulates ($SIGNOFF_NETLIST), the top level
and the stimulus deck, saves the node voltages of every MOS terminal, runs the transient, and prints the largest
voltage across any two terminals of a 1.8 V device and of a 5 V device, and the current into the substrate
through the pump's parasitic structures, naming the worst device on lines of its own. The structures may sit in
any subcircuit under the generator; each holding instance gets a probe of its own. stress.raw is deleted after
the run unless STRESS_KEEP_RAW is set.
"""

import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .figures import mean_over
from .waveform import MeasurementError, require_complete

DEVICE_CLASSES = {"v18": re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$"), "v5": re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")}
# the substrate is the first terminal of both: the ps2dn diode's anode and the vertical pnp's collector
SUBSTRATE_DEVICE = re.compile(r"sky130_fd_pr__(model__parasitic__diode_ps2dn|pnp_05v5)", re.I)
PROBE = "vsubstrate_probe"


def logical_lines(text):
    """Lines with continuations joined, comments and inline comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$\s.*$|;.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(lines):
    """{name: (ports, [element words])} of every .subckt in the lines."""
    found, inside = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower()
            found[inside] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            inside = None
        elif inside and head[0] != ".":
            found[inside][1].append(words)
    return found


def element(words):
    plain = [w.lower() for w in words if "=" not in w]
    return plain[0], plain[1:-1], plain[-1]


def flatten(parts, instance, model, nets, prefix):
    """(path, model, [hierarchical nodes]) of every kit device under one instance."""
    ports, body = parts[model]
    if len(ports) != len(nets):
        raise MeasurementError(f"{instance}: {len(nets)} nodes for the {len(ports)} ports of {model}")
    mapping = dict(zip(ports, nets))
    path = f"{prefix}{instance}"
    devices = []
    for words in body:
        name, nodes, inner = element(words)
        local = [mapping.get(node, node if node in ("0", "gnd") else f"{path}.{node}") for node in nodes]
        if inner in parts and not inner.startswith("sky130_fd_pr__"):
            devices += flatten(parts, name, inner, local, f"{path}.")
        elif inner.startswith("sky130_fd_pr__"):
            devices.append((f"{path}.{name}", inner, local))
    return devices


def substrate_holders(parts):
    """{subcircuit: local net} of every subcircuit that holds a ps2dn diode or a vertical pnp."""
    holders = {}
    for model, (_, body) in parts.items():
        nets = {element(words)[1][0] for words in body if SUBSTRATE_DEVICE.search(element(words)[2])}
        if len(nets) > 1:
            raise MeasurementError(f"{model}: the substrate terminals of its parasitic structures are on {', '.join(sorted(nets))}, "
                                   "not on one net")
        if nets:
            holders[model] = nets.pop()
    return holders


def probe_substrate(text, holders):
    """Route the substrate terminals in each holding subcircuit through a 0 V source of its own."""
    out, inside, count = [], None, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() if words[1].lower() in holders else None
            out.append(line)
            if inside:
                out.append(f"{PROBE} substrate_probe {holders[inside]} 0")
            continue
        if words and words[0].lower() == ".ends":
            inside = None
        elif inside and words and words[0][0] in "XxDdQq" and SUBSTRATE_DEVICE.search(line):
            if len(words) < 3 or words[1].lower() != holders[inside]:
                raise MeasurementError(f"{words[0]} in {inside}: its substrate terminal is not on the first line")
            words[1] = "substrate_probe"
            line, count = " ".join(words), count + 1
        out.append(line)
    return "\n".join(out), count


def probe_paths(devices, holders):
    """Instance paths of the probes, from the substrate devices found under the top instance."""
    paths = {}
    for path, model, terminals in devices:
        if SUBSTRATE_DEVICE.search(model):
            if terminals[0] not in ("0", "gnd"):
                raise MeasurementError(f"{path}: its substrate terminal is on {terminals[0]}, not on ground")
            paths.setdefault(path.rsplit(".", 1)[0], 0)
            paths[path.rsplit(".", 1)[0]] += 1
    if not paths:
        raise MeasurementError("no ps2dn diode or vertical pnp under the generator, so there is no substrate current "
                               f"to measure (holding subcircuits: {', '.join(sorted(holders)) or 'none'})")
    return paths


def spice_number(word):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)[a-z]*", word.lower())
    if not match:
        raise MeasurementError(f"{word!r} is not a number")
    return float(match[1]) * scales.get(match[2], 1)


def read_raw(path):
    """A binary ngspice rawfile of a real transient: ({name: array})."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace")
    found = re.search(r"No\. Variables:\s*(\d+)", header)
    if not found or int(found[1]) < 2:
        raise MeasurementError(f"{path}: no count of vectors in the header")
    count = int(found[1])
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("Variables:", 2)[-1], re.M)[:count]
    # the point count in the header is written before the run and need not match what follows
    body = data[marker + 8:]
    if len(names) != count or len(body) % (8 * count) or len(body) < 16 * count:
        raise MeasurementError(f"{path}: {len(body)} bytes do not fill rows of {count} vectors")
    values = np.frombuffer(body, dtype=np.float64)
    table = values.reshape(-1, count)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time falls between rows")
    return {name.lower(): table[:, k] for k, name in enumerate(names)}


def top_instance(stimulus):
    """(name, nodes, model) of the one instance of vpp_gen in the stimulus lines."""
    instances = [element(words) for words in map(str.split, logical_lines("\n".join(stimulus)))
                 if words[0][0] in "Xx" and words[-1].lower() == "vpp_gen"]
    if len(instances) != 1:
        raise MeasurementError(f"the stimulus must hold one instance of vpp_gen, not {len(instances)}")
    return instances[0]


def stressed(devices):
    """(path, model, terminals, kind) of every MOS that the stress rows judge."""
    found = []
    for path, model, terminals in devices:
        kind = next((key for key, pattern in DEVICE_CLASSES.items() if pattern.search(model)), None)
        if kind:
            if len(terminals) != 4:
                raise MeasurementError(f"{path}: {len(terminals)} terminals, not d g s b")
            found.append((path, model, terminals, kind))
    if not found:
        raise MeasurementError("no MOS device found under vpp_gen")
    return found


def worst_pairs(devices, wave):
    """The largest voltage across two terminals: ({kind: worst}, {"kind cell": worst}).

    Each worst is (volts, device path, terminal pair, model, time, levels of d g s b at that time).
    """
    zero = np.zeros_like(wave["time"])

    def volts(path, node):
        if node in ("0", "gnd"):
            return zero
        for name in (f"v({node})", node):
            if name in wave:
                return wave[name]
        raise MeasurementError(f"the rawfile holds no v({node}), a terminal of {path}")

    worst, per_cell = {}, {}
    for path, model, terminals, kind in devices:
        levels = [volts(path, node) for node in terminals]
        for (a, first), (b, second) in itertools.combinations(zip("dgsb", levels), 2):
            across = np.abs(first - second)
            at = int(np.argmax(across))
            found = (float(across[at]), path, a + b, model, float(wave["time"][at]),
                     ", ".join(f"{pin} {level[at]:.3g} V" for pin, level in zip("dgsb", levels)))
            cell = f"{kind} {path.rsplit('.', 1)[0]}"
            if found[0] > per_cell.get(cell, (-1,))[0]:
                per_cell[cell] = found
            if found[0] > worst.get(kind, (-1,))[0]:
                worst[kind] = found
    return worst, per_cell


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    root = Path.cwd()
    top = (root / "spice" / "vpp_gen.spice").read_text()
    stimulus = (root / (sys.argv[1] if len(sys.argv) > 1 else "benches/stress.sp")).read_text().splitlines()[1:]
    stimulus = [line for line in stimulus if not re.match(r"\s*\.(include|end)\b", line, re.I)]
    name, nodes, model = top_instance(stimulus)

    # substrate probes, wherever the parasitic structures sit
    parts = subcircuits(logical_lines(cells + "\n" + top))
    holders = substrate_holders(parts)
    everything = flatten(parts, name, model, nodes, "")
    probes = probe_paths(everything, holders)
    devices = stressed(everything)
    cells, in_cells = probe_substrate(cells, holders)
    top, in_top = probe_substrate(top, holders)

    # deck and run
    (folder / "stress_cells.spice").write_text(cells)
    saved = sorted({node for _, _, terminals, _ in devices for node in terminals if node not in ("0", "gnd")})
    currents = [f"i(v.{path}.{PROBE})" for path in sorted(probes)]
    deck = [f"* stress at {os.environ.get('SIGNOFF_CORNER', '')}", f'.include "{header}"', '.include "stress_cells.spice"', top,
            *stimulus, ".save " + " ".join(f"v({node})" for node in saved), ".save " + " ".join(currents), ".end"]
    (folder / "stress_run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "-r", "stress.raw", "stress_run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "stress_ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted", done.stdout + done.stderr):
        raise MeasurementError(f"ngspice failed; see {folder / 'stress_ngspice.log'}")
    wave = read_raw(folder / "stress.raw")
    if not os.environ.get("STRESS_KEEP_RAW"):
        (folder / "stress.raw").unlink()
    require_complete(wave, spice_number(re.search(r"(?m)^\s*\.tran\s+\S+\s+(\S+)", "\n".join(stimulus))[1]), "stress.raw")

    # figures
    worst, per_cell = worst_pairs(devices, wave)
    if absent := [current for current in currents if current not in wave]:
        raise MeasurementError(f"the rawfile holds no {', '.join(absent)}")
    current = sum(wave[current] for current in currents)
    for kind in DEVICE_CLASSES:
        if kind not in worst:
            raise MeasurementError(f"no {kind} device under vpp_gen")
        print(f"{kind}_max_v = {worst[kind][0]:.5g}")
    print(f"isub_peak_ua = {np.max(np.abs(current)) * 1e6:.5g}")
    print(f"isub_mean_ua = {abs(mean_over(wave['time'], current, wave['time'][0], wave['time'][-1])) * 1e6:.5g}")
    for kind, (peak, path, pair, model, at, levels) in worst.items():
        print(f"worst {kind}: {path} ({model.replace('sky130_fd_pr__', '')}), {pair} {peak:.4g} V at {at * 1e6:.4g} us ({levels})")
    for cell, (peak, path, pair, _, at, levels) in sorted(per_cell.items()):
        print(f"worst in {cell}: {path}, {pair} {peak:.4g} V at {at * 1e6:.4g} us ({levels})")
    at = int(np.argmax(np.abs(current)))
    print(f"substrate current peaks at {wave['time'][at] * 1e6:.4g} us")
    print(f"devices checked: {len(devices)}; nodes saved: {len(saved)}; substrate terminals probed: {in_cells + in_top} "
          f"under {', '.join(sorted(probes))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"vppmeas.stress: {error}", file=sys.stderr)
        sys.exit(1)
