# Signoff's lvs does not judge a tap's ties to the wells inside the tap's own cell, so this module traces them. It also
# runs the tap's isolation bench on stand-in netlists.

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parent.parent
TAP = REPO / "build" / "gds" / "TAP.gds"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
}
LABELS = {"metal1": (8, 25), "metal3": (30, 25)}
BENCH = REPO / "benches" / "tap_isolation.sp"
CASES = REPO / "tests" / "cases"
FIGURES = ("vsub_vss_ohm", "vnw_vdd_ohm")


def ties(path):
    """{label: (labels on the same net, reaches an ntap, reaches a ptap)} for every Metal1 and Metal3 label."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}
    texts = {name: l2n.make_text_layer(layout.layer(*pair), f"{name}_label") for name, pair in LABELS.items()}

    # tap diffusions
    diffusion = drawn["activ"] - drawn["gatpoly"]
    ntap = (diffusion & drawn["nwell"]) - drawn["psd"]
    ptap = (diffusion & drawn["psd"]) - drawn["nwell"]
    l2n.register(ntap, "ntap")
    l2n.register(ptap, "ptap")

    # stack
    for tap in (ntap, ptap):
        l2n.connect(tap, drawn["cont"])
    stack = ["cont", "metal1", "via1", "metal2", "via2", "metal3"]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(drawn[lower], drawn[upper])
    for name, text in texts.items():
        l2n.connect(drawn[name], text)
    l2n.extract_netlist()

    # labels grouped by net
    nets, placed = {}, {}
    for name, pair in LABELS.items():
        for text in db.Texts(top.begin_shapes_rec(layout.layer(*pair))).each():
            net = l2n.probe_net(drawn[name], text.position())
            key = None if net is None else net.cluster_id
            nets.setdefault(key, set()).add(text.string)
            placed[text.string] = (key, net)
    found = {}
    for label, (key, net) in placed.items():
        reaches = [net is not None and not l2n.shapes_of_net(net, tap, True).is_empty() for tap in (ntap, ptap)]
        found[label] = (frozenset(nets[key]) if key is not None else frozenset({label}), *reaches)
    return found


def tie_faults(path):
    found = ties(path)
    faults = []
    for net, tap in (("VNW", "ntap"), ("VSUB", "ptap")):
        if net not in found:
            faults.append(f"{net} has no label")
            continue
        labels, ntap, ptap = found[net]
        if not {"ntap": ntap, "ptap": ptap}[tap]:
            faults.append(f"{net} reaches no {tap}")
        for rail in sorted({"VDD", "VSS"} & labels):
            faults.append(f"{net} touches {rail}")
    return faults


@pytest.fixture(scope="module")
def tap_gds():
    if not TAP.exists():
        pytest.fail(f"{TAP} is missing; run make library first")
    return TAP


def edited(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def label_point(layout, cell, pair, string):
    texts = [text for text in db.Texts(cell.begin_shapes_rec(layout.layer(*pair))).each() if text.string == string]
    assert len(texts) == 1
    return texts[0].position()


def test_tap_ties(tap_gds):
    assert tie_faults(tap_gds) == []


def top_band(path, depth):
    """The part of the slice's top edge, depth um deep, that pSD covers, as (x0, x1) spans in um."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    box = top.dbbox()
    height = 5.04
    band = db.Region(db.DBox(0, height - depth, box.right - 0.24, height).to_itype(layout.dbu))
    covered = (db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["psd"]))) & band).merged()
    return [(round(poly.bbox().left * layout.dbu, 3), round(poly.bbox().right * layout.dbu, 3),
             round(poly.bbox().height() * layout.dbu, 3)) for poly in covered.each()]


def test_tap_psd_runs_along_its_vdd_edge(tap_gds):
    # the logic cells' pSD reaches their top corners, so a slice without it there leaves a point contact of pSD
    # between two logic cells set diagonally across a VDD rail
    assert top_band(tap_gds, 0.31) == [(0.0, 0.96, 0.31)]


def test_tap_psd_band_missing_is_seen(tap_gds, tmp_path):
    def drop_band(layout, cell):
        psd = layout.layer(*LAYERS["psd"])
        kept = db.Region(cell.shapes(psd)) - db.Region(db.DBox(0, 4.3, 0.96, 5.04).to_itype(layout.dbu))
        cell.shapes(psd).clear()
        cell.shapes(psd).insert(kept)
    assert top_band(edited(tap_gds, tmp_path / "TAP.gds", drop_band), 0.31) == []


def test_tap_reaches_its_own_diffusion(tap_gds):
    found = ties(tap_gds)
    assert found["VNW"][1:] == (True, False)
    assert found["VSUB"][1:] == (False, True)


def test_missing_via2(tap_gds, tmp_path):
    def remove_via(layout, cell):
        point = label_point(layout, cell, LABELS["metal3"], "VNW")
        via2 = cell.shapes(layout.layer(*LAYERS["via2"]))
        doomed = [shape for shape in via2.each() if shape.bbox().contains(point)]
        assert len(doomed) == 1
        via2.erase(doomed[0])

    faults = tie_faults(edited(tap_gds, tmp_path / "TAP.gds", remove_via))
    assert "VNW reaches no ntap" in faults


def test_ptap_shorted_to_vss(tap_gds, tmp_path):
    def add_bar(layout, cell):
        ptap = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["activ"]))) - db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["nwell"])))
        box = ptap.bbox()
        middle = box.center()
        cell.shapes(layout.layer(*LAYERS["metal1"])).insert(db.Box(middle.x - 100, 0, middle.x + 100, middle.y))

    faults = tie_faults(edited(tap_gds, tmp_path / "TAP.gds", add_bar))
    assert "VSUB touches VSS" in faults


def test_missing_or_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    for path in (tmp_path / "absent.gds", garbled):
        with pytest.raises(RuntimeError):
            tie_faults(path)


def test_unlabelled_strap(tap_gds, tmp_path):
    def drop_labels(layout, cell):
        cell.shapes(layout.layer(*LABELS["metal3"])).clear()

    faults = tie_faults(edited(tap_gds, tmp_path / "TAP.gds", drop_labels))
    assert faults == ["VNW has no label", "VSUB has no label"]


# isolation bench on stand-in netlists

def bench_figures(cell, tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    limits = tomllib.loads((REPO / "signoff" / "laneslice.limits.toml").read_text())
    vdd = next(corner["vdd"] for corner in limits["corner"] if corner["name"] == "tt")

    # signoff puts the cell and vdd in when it runs the bench, so they go in here after the title
    title, rest = BENCH.read_text().split("\n", 1)
    deck = tmp_path / BENCH.name
    deck.write_text(f'{title}\n.include "{cell}"\n.param vdd={vdd}\n{rest}')
    run = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = dict(re.findall(rf"(?m)^({'|'.join(FIGURES)}) = (\S+)\s*$", run.stdout))
    if run.returncode != 0 or set(found) != set(FIGURES):
        pytest.fail(f"ngspice printed {found or 'no figure'} (exit code {run.returncode})\n{run.stdout}{run.stderr}")
    return {name: float(value) for name, value in found.items()}


def test_bench_isolated(tmp_path):
    figures = bench_figures(CASES / "tap_isolated.spice", tmp_path)
    assert all(figures[name] >= 1e9 for name in FIGURES), figures


def test_bench_vsub_joined_to_vss(tmp_path):
    figures = bench_figures(CASES / "tap_vsub_vss_1meg.spice", tmp_path)
    assert figures["vsub_vss_ohm"] == pytest.approx(1e6, rel=0.01)
    assert figures["vnw_vdd_ohm"] >= 1e9


def test_bench_vnw_joined_to_vdd(tmp_path):
    figures = bench_figures(CASES / "tap_vnw_vdd_1meg.spice", tmp_path)
    assert figures["vnw_vdd_ohm"] == pytest.approx(1e6, rel=0.01)
    assert figures["vsub_vss_ohm"] >= 1e9
