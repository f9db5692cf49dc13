import numpy as np
import pytest

from vppmeas import MeasurementError
from vppmeas.stress import (flatten, logical_lines, probe_paths, probe_substrate, read_raw, stressed, subcircuits,
                            substrate_holders, top_instance, worst_pairs)
from vppmeas.waveform import require_complete

CELLS = """
.subckt leaf vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y a mid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58
xmhv mid vss vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt wells vss well
xdn vss well sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=40
xq vss well well sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2
.ends
"""

TOP = """
.subckt vpp_gen vdd vss in1 out1 in2 out2
xa vdd vss in1 out1 leaf
xb vdd vss in2 out2 leaf
xwells vss out1 wells
.ends vpp_gen
"""

STIMULUS = ["vsupply vdd 0 1.8", "xgen vdd 0 in1 out1 in2 out2 vpp_gen", ".tran 1n 4n"]


def devices(cells=CELLS, top=TOP):
    name, nodes, model = top_instance(STIMULUS)
    return flatten(subcircuits(logical_lines(cells + top)), name, model, nodes, "")


def write_raw(path, names, rows):
    """A binary rawfile laid out as ngspice -b -r writes a transient: header, then one float64 row per point."""
    header = ["Title: stress test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype=np.float64).tobytes())


def known_wave(tmp_path, in1_peak=2.3, out2_dip=0.5, drop=None):
    """Five points, 0 to 4 ns.

    At 1 ns in1 peaks while xa's mid node sits at -0.4 V: in1_peak + 0.4 V across gate and source of xa.xmn.
    At 3 ns out2 dips below ground with vdd at 1.8 V: 1.8 V + out2_dip across drain and source of xb.xmp.
    """
    columns = {"time": [0, 1e-9, 2e-9, 3e-9, 4e-9],
               "v(vdd)": [1.8] * 5,
               "v(in1)": [0, in1_peak, 0, 0, 0],
               "v(out1)": [1.8, 0, 1.8, 1.8, 1.8],
               "v(xgen.xa.mid)": [0, -0.4, 0, 0, 0],
               "v(in2)": [1.0] * 5,
               "v(out2)": [0, 0, 0, -out2_dip, 0],
               "v(xgen.xb.mid)": [0] * 5}
    if drop:
        del columns[drop]
    names = list(columns)
    write_raw(tmp_path / "stress.raw", names, np.array([columns[name] for name in names]).T)
    return tmp_path / "stress.raw"


# netlist

def test_flatten_names_paths_terminals_and_ratings():
    found = {path: (terminals, kind) for path, _, terminals, kind in stressed(devices())}
    assert found == {"xgen.xa.xmp": (["out1", "in1", "vdd", "vdd"], "v18"),
                     "xgen.xa.xmn": (["out1", "in1", "xgen.xa.mid", "0"], "v18"),
                     "xgen.xa.xmhv": (["xgen.xa.mid", "0", "0", "0"], "v5"),
                     "xgen.xb.xmp": (["out2", "in2", "vdd", "vdd"], "v18"),
                     "xgen.xb.xmn": (["out2", "in2", "xgen.xb.mid", "0"], "v18"),
                     "xgen.xb.xmhv": (["xgen.xb.mid", "0", "0", "0"], "v5")}


def test_port_count_must_match():
    with pytest.raises(MeasurementError, match="3 nodes for the 4 ports of leaf"):
        devices(top=TOP.replace("xb vdd vss in2 out2 leaf", "xb vdd vss in2 leaf"))


# worst pair

def test_known_worst_pair(tmp_path):
    worst, per_cell = worst_pairs(stressed(devices()), read_raw(known_wave(tmp_path)))
    peak, path, pair, _, at, levels = worst["v18"]
    assert (path, pair) == ("xgen.xa.xmn", "gs")
    assert peak == pytest.approx(2.7, abs=1e-9)
    assert at == pytest.approx(1e-9)
    assert levels == "d 0 V, g 2.3 V, s -0.4 V, b 0 V"
    assert worst["v5"][1:3] == ("xgen.xa.xmhv", "dg")
    assert worst["v5"][0] == pytest.approx(0.4, abs=1e-9)
    assert per_cell["v18 xgen.xb"][:3] == (pytest.approx(2.3, abs=1e-9), "xgen.xb.xmp", "ds")
    assert per_cell["v5 xgen.xb"][0] == 0


@pytest.mark.parametrize("in1_peak, out2_dip, path, pair, peak", [
    (2.3, 0.5, "xgen.xa.xmn", "gs", 2.7),
    (1.5, 1.0, "xgen.xb.xmp", "ds", 2.8),
])
def test_worst_found_in_either_order(tmp_path, in1_peak, out2_dip, path, pair, peak):
    worst, _ = worst_pairs(stressed(devices()), read_raw(known_wave(tmp_path, in1_peak, out2_dip)))
    assert worst["v18"][1:3] == (path, pair)
    assert worst["v18"][0] == pytest.approx(peak, abs=1e-9)


def test_missing_node_fails(tmp_path):
    wave = read_raw(known_wave(tmp_path, drop="v(xgen.xb.mid)"))
    with pytest.raises(MeasurementError, match=r"no v\(xgen.xb.mid\), a terminal of xgen.xb.xmn"):
        worst_pairs(stressed(devices()), wave)


def test_rawfile_cut_inside_a_row_fails(tmp_path):
    path = known_wave(tmp_path)
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(MeasurementError, match="bytes do not fill rows of 8 vectors"):
        read_raw(path)


def test_rawfile_cut_between_rows_fails(tmp_path):
    path = known_wave(tmp_path)
    path.write_bytes(path.read_bytes()[:-2 * 8 * 8])
    wave = read_raw(path)
    with pytest.raises(MeasurementError, match="truncated at 0.002 us"):
        require_complete(wave, 4e-9, "stress.raw")


def test_rawfile_without_data_fails(tmp_path):
    path = tmp_path / "stress.raw"
    path.write_bytes(b"Title: stress test\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n")
    with pytest.raises(MeasurementError, match="no binary section"):
        read_raw(path)


# substrate probe

def test_probe_found_in_its_own_cell():
    holders = substrate_holders(subcircuits(logical_lines(CELLS + TOP)))
    assert holders == {"wells": "vss"}
    assert probe_paths(devices(), holders) == {"xgen.xwells": 2}
    text, count = probe_substrate(CELLS, holders)
    assert count == 2
    assert "vsubstrate_probe substrate_probe vss 0" in text
    assert "xdn substrate_probe well" in text and "xq substrate_probe well well" in text
    assert text.split(".subckt wells")[0] == CELLS.split(".subckt wells")[0]


def test_probe_found_in_every_instance_of_a_mos_cell():
    # the parasitic structures inside the cell that holds the switches, as in the undivided pump
    cells = CELLS.replace(".ends\n.subckt wells vss well\n", "").replace("xdn vss well", "xdn vss y").replace(
        "xq vss well well", "xq vss y y")
    top = TOP.replace("xwells vss out1 wells\n", "")
    holders = substrate_holders(subcircuits(logical_lines(cells + top)))
    assert holders == {"leaf": "vss"}
    assert probe_paths(devices(cells, top), holders) == {"xgen.xa": 2, "xgen.xb": 2}


def test_no_substrate_device_fails():
    cells = CELLS.split(".subckt wells")[0]
    top = TOP.replace("xwells vss out1 wells\n", "")
    holders = substrate_holders(subcircuits(logical_lines(cells + top)))
    with pytest.raises(MeasurementError, match="no ps2dn diode or vertical pnp under the generator"):
        probe_paths(devices(cells, top), holders)


def test_substrate_off_ground_fails():
    top = TOP.replace("xwells vss out1 wells", "xwells out1 out1 wells")
    holders = substrate_holders(subcircuits(logical_lines(CELLS + top)))
    with pytest.raises(MeasurementError, match="xgen.xwells.xdn: its substrate terminal is on out1"):
        probe_paths(devices(CELLS, top), holders)


def test_substrate_on_two_nets_fails():
    cells = CELLS.replace("xq vss well well", "xq well well well")
    with pytest.raises(MeasurementError, match="wells: the substrate terminals"):
        substrate_holders(subcircuits(logical_lines(cells + TOP)))
