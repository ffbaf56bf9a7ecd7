"""Tests of the wiring corner extractions and their table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import wiring_corners  # noqa: E402
from merge_fingers import NetlistError, number  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8_lvt"
SIZE = "ad=1 pd=1 as=1 ps=1 w=2 l=0.35"

# Magic's extraction with resistance, in its own names
RESISTIVE = [
    ".subckt flat tank_p vss g",
    f"X0 tank_p.t1 g.t0 vss vss {PFET} {SIZE}",
    f"X1 w_5_5.t0 g.t1 vss vss {PFET} {SIZE}",
    "R0 tank_p tank_p.n0 1",
    "R1 tank_p.n0 tank_p.n1 2",
    "R2 tank_p.n1 tank_p.t1 0.5",
    "R3 g.t0 g.t1 5",
    "C0 tank_p.n0 vss 1f $ **FLOATING",
    "C1 tank_p.t1 vss 3f $ **FLOATING",
    "C2 tank_p w_5_5 2f",
    ".ends",
]

# the same cell without resistance, whose devices may carry other areas
CAPACITIVE = [
    ".subckt flat tank_p vss g",
    f"X0 tank_p g vss vss {PFET} ad=1 pd=1 as=5 ps=9 w=2 l=0.35",
    f"X1 w_5_5# g vss vss {PFET} {SIZE}",
    "C0 tank_p vss 8f",
    "C1 tank_p w_5_5# 4f",
    "C2 g vss 1f",
    ".ends",
]

# the sign-off's extraction, in the schematic's names and port order
REFERENCE = [
    "* core, extracted by Magic",
    ".subckt core g vss tank_p",
    f"X0 tank_p__label0xt1 g__label1xt0 vss vss {PFET} {SIZE}",
    f"X1 xcell_tail__w_5_5t0 g__label1xt1 vss vss {PFET} {SIZE}",
    ".ends core",
]

# piece positions, in units of 5 nm
RES_EXT = [
    "scale 1000 1 500000",
    'rnode "tank_p" 0 1 0 0 0',
    'rnode "tank_p.n0" 0 1 200 0 0',
    'rnode "tank_p.t1" 0 1 8000 0 0',
]


def built(resistive=RESISTIVE, capacitive=CAPACITIVE, reference=REFERENCE, keep=("tank_p",)):
    places = wiring_corners.coordinates(RES_EXT)
    return wiring_corners.build(resistive, capacitive, places, reference, list(keep), "ngspice(hrhc)")


def elements(lines, kind):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith(kind):
            key = tuple(sorted(fields[1:3]))
            found[key] = found.get(key, 0.0) + number(fields[3])
    return found


def test_pieces_are_split_from_their_net():
    assert wiring_corners.split_piece("tank_p.t12") == ("tank_p", "t12")
    assert wiring_corners.split_piece("w_5_5#.n3") == ("w_5_5", "n3")
    assert wiring_corners.split_piece("w_5_5#") == ("w_5_5", None)
    assert wiring_corners.split_piece("vdd") == ("vdd", None)


def test_netlist_takes_the_sign_offs_header_and_names():
    lines = built()
    assert lines[1] == ".subckt core g vss tank_p"
    assert f"X0 tank_p__t1 g__t0 vss vss {PFET} {SIZE}" in lines
    assert f"X1 xcell_tail__t0 g__t1 vss vss {PFET} {SIZE}" in lines
    assert lines[-1] == ".ends core"


def test_capacitance_comes_from_the_extraction_without_resistance():
    capacitors = elements(built(), "C")
    assert capacitors[("tank_p__n0", "vss")] == pytest.approx(2e-15)
    assert capacitors[("tank_p__t1", "vss")] == pytest.approx(6e-15)
    assert capacitors[("tank_p__n0", "xcell_tail")] == pytest.approx(1e-15)
    assert capacitors[("tank_p__t1", "xcell_tail")] == pytest.approx(3e-15)
    assert capacitors[("g", "vss")] == pytest.approx(1e-15)
    assert sum(capacitors.values()) == pytest.approx(13e-15)


def test_bare_wiring_node_is_eliminated_in_series():
    resistors = elements(built(), "R")
    assert resistors == pytest.approx({("tank_p", "tank_p__n0"): 1.0, ("tank_p__n0", "tank_p__t1"): 2.5,
                                       ("g__t0", "g__t1"): 5.0})


def test_star_becomes_its_delta():
    star = [("middle", "a", 1.0), ("middle", "b", 2.0), ("middle", "c", 3.0)]
    delta = {tuple(sorted(pair)): ohms
             for *pair, ohms in wiring_corners.eliminate(star, {"a", "b", "c"})}
    assert delta == pytest.approx({("a", "b"): 11 / 3, ("b", "c"): 11.0, ("a", "c"): 5.5})


def test_protected_node_stays():
    chain = [("a", "middle", 1.0), ("middle", "b", 2.0)]
    kept = {tuple(sorted(pair)): ohms for *pair, ohms in wiring_corners.eliminate(chain, {"a", "b", "middle"})}
    assert kept == pytest.approx({("a", "middle"): 1.0, ("b", "middle"): 2.0})


def test_nearest_cluster_is_taken():
    pieces = wiring_corners.Pieces({"n__a": 1.0, "n__b": 1.0}, {"n__a": (0.0, 0.0), "n__b": (50.0, 0.0)})
    assert pieces.nearest((45.0, 0.0)) == "n__b"
    assert pieces.nearest((5.0, 0.0)) == "n__a"


def test_device_of_another_size_fails():
    reference = [line.replace("w=2", "w=4") if line.startswith("X1") else line for line in REFERENCE]
    with pytest.raises(NetlistError, match="X1"):
        built(reference=reference)


def test_net_with_two_names_fails():
    reference = [line.replace("xcell_tail__w_5_5t0", "tank_p__w_5_5t0") for line in REFERENCE]
    with pytest.raises(NetlistError, match="both"):
        built(reference=reference)


def test_missing_device_fails():
    with pytest.raises(NetlistError, match="devices"):
        built(reference=[line for line in REFERENCE if not line.startswith("X1")])


def test_kept_net_without_pieces_fails():
    with pytest.raises(NetlistError, match="ls_p"):
        built(keep=("tank_p", "ls_p"))


def test_positions_need_the_scale():
    with pytest.raises(NetlistError, match="scale"):
        wiring_corners.coordinates(RES_EXT[1:])
    assert wiring_corners.coordinates(RES_EXT)["tank_p.t1"] == pytest.approx((40.0, 0.0))


@pytest.mark.parametrize("text, problem", [
    ('The current style is "ngspice(hrhc)".\nSCRIPT FINISHED\n', None),
    ('The current style is "ngspice()".\nSCRIPT FINISHED\n', "style"),
    ('The current style is "ngspice(hrhc)".\nError: no cell\n', "finish"),
])
def test_magic_log_is_read(text, problem):
    found = wiring_corners.log_problem(text, "ngspice(hrhc)")
    assert found is None if problem is None else problem in found


CONFIG = """include = "signoff/bisq.limits.toml"

[[cell]]
name = "bisq_core"
layout = "build/layout/bisq_core.mag"
extracted = "build/extracted/bisq_core_merged.spice"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
"""


def test_configuration_copy_points_at_the_netlist(tmp_path):
    source, copy = tmp_path / "bisq.toml", tmp_path / "copy.toml"
    source.write_text(CONFIG)
    wiring_corners.main(["wiring_corners.py", "config", "--config", str(source), "--cell", "bisq_core",
                         "--netlist", "build/wiring_corners/hrhc/merged.spice", "--out", str(copy)])
    assert 'extracted = "build/wiring_corners/hrhc/merged.spice"' in copy.read_text()
    assert copy.read_text().replace("build/wiring_corners/hrhc/merged.spice",
                                    "build/extracted/bisq_core_merged.spice") == CONFIG


def test_configuration_without_the_cell_fails(tmp_path):
    source = tmp_path / "bisq.toml"
    source.write_text(CONFIG.replace('name = "bisq_core"', 'name = "bisq_other"'))
    with pytest.raises(SystemExit, match="bisq_core"):
        wiring_corners.main(["wiring_corners.py", "config", "--config", str(source), "--cell", "bisq_core",
                             "--netlist", "x.spice", "--out", str(tmp_path / "copy.toml")])


def run_folder(tmp_path, name, gain):
    for bench, text in (("ac", f"gain_db = {gain}\nbw_mhz = 3.2e+01\nflatness_db = 2.1\n"
                                "centre_error_mhz = 4.5\nq_code = 35\nf_code = 2\nf_reserve_codes = 2\n"
                                "f_bracketed = 1\nq_margin_codes = 15\n"),
                        ("noise", "nf_db = 7.0084\n")):
        log = tmp_path / name / "spec" / bench / "ss_hot" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("s_gpk = 1.2e+01 at= 9.0e+08\n" + text)
    return tmp_path / name


def test_table_puts_each_run_in_its_column(tmp_path):
    typical, high = run_folder(tmp_path, "typical", "1.5345e+01"), run_folder(tmp_path, "hrhc", "1.4e+01")
    wiring = tmp_path / "hrhc.txt"
    wiring.write_text("".join(f"{name} = 0.5\n" for name in wiring_corners.WIRING))
    out = tmp_path / "table.md"
    wiring_corners.main(["wiring_corners.py", "table", "--out", str(out), "--column", f"typical:{typical}:ss_hot",
                         "--column", f"hrhc:{high}:ss_hot", "--wiring", f"hrhc:{wiring}"])
    text = out.read_text()
    assert "| gain at 900 MHz (dB) | 15.35 | 14.00 |" in text
    assert "| noise figure (dB) | 7.01 | 7.01 |" in text
    assert "| r_input_p_ohm | 0.500 |" in text


def test_table_without_a_figure_fails(tmp_path):
    folder = run_folder(tmp_path, "typical", "garbled")
    with pytest.raises(SystemExit, match="gain_db"):
        wiring_corners.main(["wiring_corners.py", "table", "--out", str(tmp_path / "table.md"),
                             "--column", f"typical:{folder}:ss_hot"])


def test_table_without_a_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="no output"):
        wiring_corners.main(["wiring_corners.py", "table", "--out", str(tmp_path / "table.md"),
                             "--column", f"typical:{tmp_path / 'absent'}:ss_hot"])
