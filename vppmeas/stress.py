"""Terminal stress of every device in the generator, and the substrate current of the pump.

Run by signoff as a command bench. It reads the cells that signoff simulates ($SIGNOFF_NETLIST), the top level
and the stimulus deck, saves the node voltages of every MOS terminal, runs the transient, and prints the largest
voltage across any two terminals of a 1.8 V device and of a 5 V device, and the current into the substrate
through the pump's parasitic structures, naming the worst device on lines of its own.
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


def probe_substrate(netlist):
    """Route the substrate terminals of the pump's parasitic structures through a 0 V source."""
    lines, inside, count = netlist.splitlines(), False, 0
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == "vpp_pump"
            out.append(line)
            if inside:
                out.append(f"{PROBE} substrate_probe vss 0")
            continue
        if inside and words and words[0][0] in "XxDdQq" and SUBSTRATE_DEVICE.search(line):
            if words[1].lower() != "vss":
                raise MeasurementError(f"{words[0]} in vpp_pump: its substrate terminal is on {words[1]}, not vss")
            words[1] = "substrate_probe"
            line, count = " ".join(words), count + 1
        out.append(line)
    return "\n".join(out), count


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
    count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("Variables:", 2)[-1], re.M)[:count]
    # the point count in the header is written before the run and need not match what follows
    values = np.frombuffer(data[marker + 8:], dtype=np.float64)
    if len(names) != count or values.size % count or values.size < 2 * count:
        raise MeasurementError(f"{path}: {values.size} values do not fill rows of {count} vectors")
    table = values.reshape(-1, count)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time falls between rows")
    return {name.lower(): table[:, k] for k, name in enumerate(names)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist, probes = probe_substrate(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    if not probes:
        raise MeasurementError("vpp_pump holds no ps2dn diode or pnp on vss, so there is no substrate current to measure")
    (folder / "stress_cells.spice").write_text(netlist)
    root = Path.cwd()
    top = (root / "spice" / "vpp_gen.spice").read_text()
    stimulus = (root / (sys.argv[1] if len(sys.argv) > 1 else "benches/stress.sp")).read_text().splitlines()[1:]
    stimulus = [line for line in stimulus if not re.match(r"\s*\.(include|end)\b", line, re.I)]
    parts = subcircuits(logical_lines(netlist + "\n" + top))
    instances = [element(words) for words in map(str.split, logical_lines("\n".join(stimulus)))
                 if words[0][0] in "Xx" and words[-1].lower() == "vpp_gen"]
    if len(instances) != 1:
        raise MeasurementError("the stimulus must hold one instance of vpp_gen")
    name, nodes, model = instances[0]
    devices = [device for device in flatten(parts, name, model, nodes, "")
               if any(pattern.search(device[1]) for pattern in DEVICE_CLASSES.values())]
    if not devices:
        raise MeasurementError("no MOS device found under vpp_gen")
    saved = sorted({node for _, _, terminals in devices for node in terminals if node not in ("0", "gnd")})
    deck = [f"* stress at {os.environ.get('SIGNOFF_CORNER', '')}", f'.include "{header}"', '.include "stress_cells.spice"', top,
            *stimulus, ".save " + " ".join(f"v({node})" for node in saved), f".save i(v.{name}.xpump.{PROBE})", ".end"]
    (folder / "stress_run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "-r", "stress.raw", "stress_run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "stress_ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted", done.stdout + done.stderr):
        raise MeasurementError(f"ngspice failed; see {folder / 'stress_ngspice.log'}")
    wave = read_raw(folder / "stress.raw")
    (folder / "stress.raw").unlink()
    require_complete(wave, spice_number(re.search(r"(?m)^\s*\.tran\s+\S+\s+(\S+)", "\n".join(stimulus))[1]), "stress.raw")
    zero = np.zeros_like(wave["time"])

    def volts(node):
        return zero if node in ("0", "gnd") else wave[f"v({node})"] if f"v({node})" in wave else wave[node]

    worst, per_cell = {}, {}
    for path, model, terminals in devices:
        kind = next(key for key, pattern in DEVICE_CLASSES.items() if pattern.search(model))
        for (a, first), (b, second) in itertools.combinations(zip("dgsb", terminals), 2):
            across = np.abs(volts(first) - volts(second))
            at = int(np.argmax(across))
            cell = f"{kind} {path.rsplit('.', 1)[0]}"
            if across[at] > per_cell.get(cell, (-1,))[0]:
                per_cell[cell] = (float(across[at]), path, f"{a}{b}")
            if across[at] > worst.get(kind, (-1,))[0]:
                levels = ", ".join(f"{pin} {volts(node)[at]:.3g} V" for pin, node in zip("dgsb", terminals))
                worst[kind] = (float(across[at]), path, f"{a}{b}", model, wave["time"][at], levels)
    current = wave[f"i(v.{name}.xpump.{PROBE})"]
    print(f"v18_max_v = {worst['v18'][0]:.5g}")
    print(f"v5_max_v = {worst['v5'][0]:.5g}")
    print(f"isub_peak_ua = {np.max(np.abs(current)) * 1e6:.5g}")
    print(f"isub_mean_ua = {abs(mean_over(wave['time'], current, wave['time'][0], wave['time'][-1])) * 1e6:.5g}")
    for kind, (peak, path, pair, model, at, levels) in worst.items():
        print(f"worst {kind}: {path} ({model.replace('sky130_fd_pr__', '')}), {pair} {peak:.4g} V at {at * 1e6:.4g} us ({levels})")
    for cell, (peak, path, pair) in sorted(per_cell.items()):
        print(f"worst in {cell}: {path}, {pair} {peak:.4g} V")
    at = int(np.argmax(np.abs(current)))
    print(f"substrate current peaks at {wave['time'][at] * 1e6:.4g} us")
    print(f"devices checked: {len(devices)}; nodes saved: {len(saved)}; substrate terminals probed: {probes}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"vppmeas.stress: {error}", file=sys.stderr)
        sys.exit(1)
