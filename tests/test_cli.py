import subprocess
import sys
import time
from pathlib import Path

import gdstk
import pytest

from levbiquadlib import tech
from levbiquadlib.__main__ import main
from levbiquadlib.cli import BAND_INSET, Enclosure
from levbiquadlib.prims import base
from levbiquadlib.prims.mim import LEAST, MOST, MimArray
from levbiquadlib.prims.pair import Pair
from levbiquadlib.prims.res import PolyResistor, strip_ohms
from levbiquadlib.prims.ring import Guarded
from levbiquadlib.units import QuantityError

ROOT = Path(__file__).resolve().parents[1]

PAIR = ["cell", "pair", "--dev", "nfet_01v8_lvt", "--w", "4", "--l", "0.5"]
MIRROR = ["cell", "mirror", "--dev", "pfet_01v8_lvt", "--w", "8", "--l", "0.35"]
RES_LEAST = strip_ohms(0.35, tech.RES_L_MIN)


def run(argv, capfd):
    try:
        code = main(argv)
    except SystemExit as stop:
        code = stop.code
    out, err = capfd.readouterr()
    return code, out, err


def refused(argv, flag, capfd, folder):
    """The call exits 2 with one line on stderr naming the flag, and leaves `folder` as it was."""
    before = sorted(folder.rglob("*"))
    code, out, err = run(argv, capfd)
    assert code == 2
    assert out == ""
    assert len(err.splitlines()) == 1 and err.endswith("\n")
    assert flag in err
    assert sorted(folder.rglob("*")) == before
    return err


def written(argv, capfd, out):
    code, text, err = run([*argv, "-o", str(out)], capfd)
    assert (code, err) == (0, "")
    paths = [Path(line) for line in text.splitlines()]
    assert [p.suffix for p in paths] == [".spice", ".gds", ".lef"]
    assert all(p.is_file() and p.parent == out for p in paths)
    return paths


@pytest.fixture
def pair_gds(tmp_path, capfd):
    """A guarded NMOS pair drawn now, with its netlist beside it."""
    written(PAIR, capfd, tmp_path / "cases")
    return tmp_path / "cases" / "pair.gds"


# the documented calls, from the project's root

def test_the_five_calls_write_three_files_each(tmp_path):
    out = tmp_path / "build"
    calls = [
        ["pair", "--dev", "nfet_01v8_lvt", "--w", "4", "--l", "0.5", "--m", "4", "--style", "centroid"],
        ["mirror", "--dev", "pfet_01v8_lvt", "--w", "8", "--l", "0.35", "--ratio", "1:1:1"],
        ["mim", "--c", "4p"],
        ["res", "--r", "10k"],
        ["ring", "--around", str(out / "pair.gds")],
    ]
    for call in calls:
        done = subprocess.run([sys.executable, "-m", "levbiquadlib", "cell", *call, "-o", f"{out}/"],
                              cwd=ROOT, capture_output=True, text=True, timeout=120)
        assert (done.returncode, done.stderr) == (0, "")
        kind = call[0]
        assert done.stdout.splitlines() == [str(out / f"{kind}{suffix}") for suffix in (".spice", ".gds", ".lef")]
    assert sorted(p.name for p in out.iterdir()) == sorted(f"{kind}{suffix}" for kind in ("pair", "mirror", "mim", "res", "ring")
                                                          for suffix in (".spice", ".gds", ".lef"))
    headers = {kind: next(line for line in (out / f"{kind}.spice").read_text().splitlines() if line.startswith(".subckt"))
               for kind in ("pair", "mirror", "mim", "res", "ring")}
    assert headers == {
        "pair": ".subckt pair DA DB GA GB S B",
        "mirror": ".subckt mirror G S D1 D2 B",
        "mim": ".subckt mim TOP BOT",
        "res": ".subckt res A B VSS",
        "ring": ".subckt ring DA DB GA GB S B VDD",
    }
    for kind in ("pair", "mirror", "mim", "res", "ring"):
        assert gdstk.read_gds(str(out / f"{kind}.gds")).top_level()[0].name == kind
        assert f"MACRO {kind}" in (out / f"{kind}.lef").read_text()


def test_pair_and_mirror_sizes(tmp_path, capfd):
    spice = written([*PAIR, "--m", "6"], capfd, tmp_path)[0].read_text()
    fingers = [line.split() for line in spice.splitlines() if line.startswith("XM")]
    gates = [words[2] for words in fingers if words[1] != words[3]]
    assert gates.count("GA") == gates.count("GB") == 6
    assert all(words[6:] == ["w=4", "l=0.5"] for words in fingers)

    spice = written([*MIRROR, "--ratio", "1:2", "--m", "4"], capfd, tmp_path)[0].read_text()
    fingers = [line.split()[1:4] for line in spice.splitlines() if line.startswith("XM")]
    drains = [drain if drain != "S" else source for drain, gate, source in fingers if gate == "G" and drain != source]
    assert drains.count("G") == 4 and drains.count("D1") == 8
    assert "sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35" in spice


def test_pmos_pair_gets_an_ntap_ring(tmp_path, capfd):
    lef = written(["cell", "pair", "--dev", "pfet_01v8_lvt", "--w", "2", "--l", "0.35"], capfd, tmp_path)[2]
    assert "PIN B" in lef.read_text() and "USE POWER" in lef.read_text()


def test_resistor_sits_in_a_ptap_ring_on_vss(tmp_path, capfd):
    spice, gds, lef = written(["cell", "res", "--r", "20k", "--w", "0.69", "--units", "4"], capfd, tmp_path)
    lines = [line for line in spice.read_text().splitlines() if line.startswith("XR")]
    assert len(lines) == 4 and all(line.split()[3] == "VSS" for line in lines)
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    layers = {(p.layer, p.datatype) for p in cell.polygons}
    assert tech.LAYERS["tap"] in layers and tech.LAYERS["psdm"] in layers and tech.LAYERS["nwell"] not in layers
    assert "PIN VSS" in lef.read_text() and "USE GROUND" in lef.read_text()


def test_guarded_refuses_an_ntap_ring_around_a_resistor():
    with pytest.raises(QuantityError) as caught:
        Guarded(PolyResistor("10k"), tap="ntap")
    assert caught.value.argument == "tap"


# bad input: one line naming the flag, exit 2, nothing written

@pytest.mark.parametrize("argv, flag", [
    ([], "COMMAND"),
    (["nokind"], "COMMAND"),
    (["cell"], "KIND"),
    (["cell", "nokind", "-o", "OUT"], "KIND"),
    (["cell", "pair", "-o", "OUT"], "--dev"),
    ([*PAIR, "--m", "-o", "OUT"], "--m"),
    ([*PAIR, "--colour", "red", "-o", "OUT"], "--colour"),
    ([*PAIR, "--s", "centroid", "-o", "OUT"], "--s"),
    (["cell", "pair", "--dev", "nokit", "--w", "4", "--l", "0.5", "-o", "OUT"], "--dev"),
    (["cell", "pair", "--dev", "nfet_01v8_lvt", "--w", "0.415", "--l", "0.5", "-o", "OUT"], "--w"),
    (["cell", "pair", "--dev", "nfet_01v8_lvt", "--w", "100.005", "--l", "0.5", "-o", "OUT"], "--w"),
    (["cell", "pair", "--dev", "nfet_01v8_lvt", "--w", "4", "--l", "0.145", "-o", "OUT"], "--l"),
    (["cell", "pair", "--dev", "pfet_01v8_lvt", "--w", "4", "--l", "0.345", "-o", "OUT"], "--l"),
    (["cell", "pair", "--dev", "nfet_03v3_nvt", "--w", "4", "--l", "0.905", "-o", "OUT"], "--l"),
    (["cell", "pair", "--dev", "nfet_01v8_lvt", "--w", "4x", "--l", "0.5", "-o", "OUT"], "--w"),
    (["cell", "pair", "--dev", "nfet_01v8_lvt", "--w", "4", "--l", "0.5", "--m", "0", "-o", "OUT"], "--m"),
    (["cell", "pair", "--dev", "nfet_01v8_lvt", "--w", "4", "--l", "0.5", "--m", "3", "-o", "OUT"], "--m"),
    (["cell", "pair", "--dev", "nfet_01v8_lvt", "--w", "4", "--l", "0.5", "--m", "66", "-o", "OUT"], "--m"),
    (["cell", "pair", "--dev", "nfet_01v8_lvt", "--w", "4", "--l", "0.5", "--style", "spiral", "-o", "OUT"], "--style"),
    (["cell", "pair", "--dev", "nfet_01v8_lvt", "--w", "4", "--l", "0.5", "--name", "a b", "-o", "OUT"], "--name"),
    ([*MIRROR, "--ratio", "1:1.5", "-o", "OUT"], "--ratio"),
    ([*MIRROR, "--ratio", "2", "-o", "OUT"], "--ratio"),
    ([*MIRROR, "--ratio", "1:1:1", "--m", "2", "-o", "OUT"], "--ratio"),
    ([*MIRROR, "--ratio", "1:1", "--m", "34", "-o", "OUT"], "--ratio"),
    ([*MIRROR, "--ratio", "1:1", "--m", "0", "-o", "OUT"], "--m"),
    ([*MIRROR, "--ratio", "1:1", "--m", "3", "-o", "OUT"], "--m"),
    (["cell", "mirror", "--dev", "nokit", "--w", "8", "--l", "0.35", "--ratio", "1:1", "-o", "OUT"], "--dev"),
    (["cell", "mim", "--c", "0", "-o", "OUT"], "--c"),
    (["cell", "mim", "--c", "9.24f", "-o", "OUT"], "--c"),
    (["cell", "mim", "--c", "728p", "-o", "OUT"], "--c"),
    (["cell", "mim", "--c", "4q", "-o", "OUT"], "--c"),
    (["cell", "mim", "--c", "4p", "--unit", "0", "-o", "OUT"], "--unit"),
    (["cell", "mim", "--c", "4p", "--unit", "9p", "-o", "OUT"], "--unit"),
    (["cell", "res", "--r", "0", "-o", "OUT"], "--r"),
    (["cell", "res", "--r", f"{RES_LEAST:.1f}", "-o", "OUT"], "--r"),
    (["cell", "res", "--r", "10kk", "-o", "OUT"], "--r"),
    (["cell", "res", "--r", "10k", "--w", "0.5", "-o", "OUT"], "--w"),
    (["cell", "res", "--r", "10k", "--units", "0", "-o", "OUT"], "--units"),
    (["cell", "res", "--r", "10k", "--units", "3", "-o", "OUT"], "--units"),
])
def test_bad_input_is_refused(argv, flag, tmp_path, capfd):
    argv = [str(tmp_path / "out") if word == "OUT" else word for word in argv]
    refused(argv, flag, capfd, tmp_path)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("argv", [
    ["cell", "pair", "--dev", "nfet_01v8_lvt", "--w", "0.42", "--l", "0.15", "--m", "2"],
    ["cell", "pair", "--dev", "nfet_01v8_lvt", "--w", "100", "--l", "0.5"],
    ["cell", "pair", "--dev", "nfet_01v8_lvt", "--w", "420n", "--l", "0.5u", "--m", "64"],
    ["cell", "pair", "--dev", "pfet_01v8_lvt", "--w", "1", "--l", "0.35", "--style", "interdigitated"],
    ["cell", "pair", "--dev", "nfet_03v3_nvt", "--w", "1", "--l", "0.9"],
    [*MIRROR, "--ratio", "1:1", "--m", "32"],
    [*MIRROR, "--ratio", "1:1:2", "--m", "2"],
    ["cell", "mim", "--c", "9.245f"],
    ["cell", "mim", "--c", "4p", "--unit", "1p"],
    ["cell", "res", "--r", f"{RES_LEAST:.2f}"],
    ["cell", "res", "--r", "10k", "--units", "2"],
])
def test_input_at_the_limits_passes(argv, tmp_path, capfd):
    written(argv, capfd, tmp_path)


def test_the_largest_array_passes_its_checks():
    # drawing 400 units of 30 um takes long, so the limit is checked on the primitive alone
    assert MimArray(MOST).units == 400
    assert LEAST == pytest.approx(9.245e-15)


def test_output_folder_that_cannot_be_made(tmp_path, capfd):
    (tmp_path / "plain").write_text("a file\n")
    refused([*PAIR, "-o", str(tmp_path / "plain" / "build")], "-o", capfd, tmp_path)
    refused([*PAIR, "-o", str(tmp_path / "plain")], "-o", capfd, tmp_path)
    refused(["views", "-o", str(tmp_path / "plain" / "build")], "-o", capfd, tmp_path)


def test_failed_write_leaves_nothing(tmp_path, capfd, monkeypatch):
    class Library:
        def __init__(self, **settings):
            pass

        def add(self, *cells):
            pass

        def write_gds(self, *args, **kwargs):
            raise OSError(28, "No space left on device")

    monkeypatch.setattr(base.gdstk, "Library", Library)
    err = refused([*PAIR, "-o", str(tmp_path / "deep" / "build")], "-o", capfd, tmp_path)
    assert "No space left" in err
    assert list(tmp_path.iterdir()) == []


def test_ddcc_report_checks_its_arguments_first(tmp_path, capfd):
    refused(["ddcc-report", "--corners", "xx"], "--corners", capfd, tmp_path)
    refused(["ddcc-report", "--corners", "tt,ss,fs"], "--corners", capfd, tmp_path)
    refused(["ddcc-report", "--corners", ""], "--corners", capfd, tmp_path)
    refused(["ddcc-report", "-o", str(tmp_path / "none" / "report.txt")], "-o", capfd, tmp_path)
    refused(["ddcc-report", "-o", str(tmp_path)], "-o", capfd, tmp_path)


def test_proof_deck_into_a_missing_folder(tmp_path, capfd):
    refused(["proof", "--deck", str(tmp_path / "none" / "ideal.sp")], "--deck", capfd, tmp_path)


# ring around a GDS

def test_ring_around_a_pair(pair_gds, tmp_path, capfd):
    spice, gds, lef = written(["cell", "ring", "--around", str(pair_gds), "--name", "held"], capfd, tmp_path / "out")
    inner = pair_gds.with_suffix(".spice").read_text().splitlines()
    text = spice.read_text().splitlines()
    assert ".subckt held DA DB GA GB S B VDD" in text
    assert [line for line in text if line.startswith("XM")] == [line for line in inner if line.startswith("XM")]

    cell = gdstk.read_gds(str(gds)).top_level()[0]
    taps = [p for p in cell.polygons if (p.layer, p.datatype) == tech.LAYERS["tap"]]
    assert len(taps) == 8 and len(gdstk.boolean(taps, [], "or")) == 2
    wells = [p for p in cell.polygons if (p.layer, p.datatype) == tech.LAYERS["nwell"]]
    assert len(wells) == 4 and len(gdstk.boolean(wells, [], "or")) == 1

    macro = lef.read_text()
    for port in ("DA", "DB", "GA", "GB", "S", "B", "VDD"):
        assert f"PIN {port}\n" in macro
    assert macro.count("USE POWER") == 1


def test_ntap_ring_keeps_the_well_spacing(tmp_path, capfd):
    written([*MIRROR, "--ratio", "1:1"], capfd, tmp_path / "cases")
    gds = written(["cell", "ring", "--around", str(tmp_path / "cases" / "mirror.gds")], capfd, tmp_path / "out")[1]
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    wells = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == tech.LAYERS["nwell"]]
    band = [b for b in wells if b[0][0] == x0 or b[0][1] == y0 or b[1][0] == x1 or b[1][1] == y1]
    inside = [b for b in wells if b not in band]
    assert len(band) == 4 and inside
    bottom = next(b for b in band if b[0][1] == y0)
    top = next(b for b in band if b[1][1] == y1)
    left = next(b for b in band if b[0][0] == x0 and b not in (bottom, top))
    right = next(b for b in band if b[1][0] == x1 and b not in (bottom, top))
    hole = (left[1][0], bottom[1][1], right[0][0], top[0][1])
    gaps = [min(b[0][0] for b in inside) - hole[0], min(b[0][1] for b in inside) - hole[1],
            hole[2] - max(b[1][0] for b in inside), hole[3] - max(b[1][1] for b in inside)]
    assert min(gaps) >= tech.NWELL_SPACE - 1e-6


def test_ring_clearance_grows_only_where_needed(pair_gds):
    assert Enclosure(pair_gds, "ptap", "B").clearance == 0.3
    assert Enclosure(pair_gds, "ptap", "B", clearance=2).clearance == 2
    assert Enclosure(pair_gds).clearance == pytest.approx(BAND_INSET + tech.HVNWELL_SPACE_NDIFF)


def test_ptap_ring_on_the_body_net_adds_no_port(pair_gds, tmp_path, capfd):
    spice = written(["cell", "ring", "--around", str(pair_gds), "--tap", "ptap", "--net", "B"], capfd, tmp_path / "out")[0]
    assert ".subckt ring DA DB GA GB S B" in spice.read_text().splitlines()


def test_ring_refuses_bad_around_files(pair_gds, tmp_path, capfd):
    ring = ["cell", "ring", "-o", str(tmp_path / "out"), "--around"]
    refused([*ring, str(tmp_path / "none.gds")], "--around", capfd, tmp_path)

    (tmp_path / "folder.gds").mkdir()
    refused([*ring, str(tmp_path / "folder.gds")], "--around", capfd, tmp_path)

    (tmp_path / "text.gds").write_text("not a layout\n")
    refused([*ring, str(tmp_path / "text.gds")], "--around", capfd, tmp_path)

    # gdstk prints its own complaint on the C stderr, which must stay shut
    damaged = tmp_path / "damaged.gds"
    damaged.write_bytes(pair_gds.read_bytes()[:2000])
    damaged.with_suffix(".spice").write_text(pair_gds.with_suffix(".spice").read_text())
    refused([*ring, str(damaged)], "--around", capfd, tmp_path)

    alone = tmp_path / "alone.gds"
    alone.write_bytes(pair_gds.read_bytes())
    refused([*ring, str(alone)], "--around", capfd, tmp_path)

    wrong = tmp_path / "wrong.gds"
    wrong.write_bytes(pair_gds.read_bytes())
    wrong.with_suffix(".spice").write_text(".subckt other A B\n.ends\n")
    refused([*ring, str(wrong)], "--around", capfd, tmp_path)

    unlabelled = tmp_path / "unlabelled.gds"
    unlabelled.write_bytes(pair_gds.read_bytes())
    unlabelled.with_suffix(".spice").write_text(".subckt pair DA DB GA GB S B EXTRA\n.ends\n")
    refused([*ring, str(unlabelled)], "--around", capfd, tmp_path)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(Pair("nfet_01v8_lvt", 1, 0.5, name="first").layout(), Pair("nfet_01v8_lvt", 1, 0.5, name="second").layout())
    library.write_gds(str(tmp_path / "two.gds"))
    (tmp_path / "two.spice").write_text(".subckt first DA DB GA GB S B\n.ends\n")
    refused([*ring, str(tmp_path / "two.gds")], "--around", capfd, tmp_path)


@pytest.mark.parametrize("extra, flag", [
    (["--clearance", "0.295"], "--clearance"),
    (["--tap", "xtap"], "--tap"),
    (["--net", "a b"], "--net"),
    (["--name", "a b"], "--name"),
])
def test_ring_refuses_bad_options(extra, flag, pair_gds, tmp_path, capfd):
    refused(["cell", "ring", "--around", str(pair_gds), *extra, "-o", str(tmp_path / "out")], flag, capfd, tmp_path)


def test_ring_clearance_at_its_least_passes(pair_gds, tmp_path, capfd):
    written(["cell", "ring", "--around", str(pair_gds), "--tap", "ptap", "--net", "B", "--clearance", "0.3"],
            capfd, tmp_path / "out")


# byte-identical GDS

def test_same_cell_written_twice_gives_the_same_bytes(tmp_path):
    cell = Guarded(Pair("nfet_01v8_lvt", 2, 0.5, 4))
    first = cell.write(tmp_path / "first")[".gds"]
    # the old header carried the time in seconds, so the second write comes a second later
    time.sleep(1.1)
    second = cell.write(tmp_path / "second")[".gds"]
    assert first.read_bytes() == second.read_bytes()


# public imports

def test_public_names_import_without_sympy():
    script = ("import sys\n"
              "from levbiquadlib import DDCC, Biquad, Pair, Mirror, MimArray, PolyResistor, GuardRing, Guarded\n"
              "import levbiquadlib.blocks.biquad as biquad\n"
              "assert Biquad is biquad.Biquad\n"
              "assert 'sympy' not in sys.modules\n"
              "for item in (DDCC, Biquad, Pair, Mirror, MimArray, PolyResistor, GuardRing, Guarded):\n"
              "    assert item.__doc__ and item.__doc__.strip(), item\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert (done.returncode, done.stderr) == (0, "")


def test_ddcc_front_gives_the_cell_views(tmp_path):
    from levbiquadlib import DDCC

    cell = DDCC()
    assert cell.name == "ddcc"
    assert ".subckt ddcc VDD VSS IBIAS Y1 Y2 Y3 X Z" in cell.spice().splitlines()
    assert DDCC("ddcc_minus").spice() != cell.spice()
    written = cell.write(tmp_path)
    assert sorted(p.name for p in written.values()) == ["ddcc.gds", "ddcc.lef", "ddcc.spice"]
    assert "MACRO ddcc" in written[".lef"].read_text()


def test_check_goes_to_the_geometry_checks(pair_gds, capfd):
    code, out, err = run(["check", str(pair_gds)], capfd)
    assert (code, err) == (0, "")
    assert out.startswith("pair.gds:")


@pytest.mark.parametrize("call", [
    "cell mirror --dev pfet_01v8_lvt --w 8 --l 0.35 --ratio 1:1:1",
    "cell mim --c 4p",
    "cell res --r 10k",
])
def test_calls_without_a_folder_write_into_the_current_one(tmp_path, call):
    result = subprocess.run([sys.executable, "-m", "levbiquadlib", *call.split()], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    kind = call.split()[1]
    assert sorted(p.name for p in tmp_path.iterdir()) == [f"{kind}.gds", f"{kind}.lef", f"{kind}.spice"]
    assert [Path(line).name for line in result.stdout.splitlines()] == [f"{kind}.spice", f"{kind}.gds", f"{kind}.lef"]


def test_ring_without_a_folder_writes_beside_the_caller(tmp_path, pair_gds):
    work = tmp_path / "work"
    work.mkdir()
    result = subprocess.run([sys.executable, "-m", "levbiquadlib", "cell", "ring", "--around", str(pair_gds)],
                            cwd=work, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in work.iterdir()) == ["ring.gds", "ring.lef", "ring.spice"]
