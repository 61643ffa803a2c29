import os
import re
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "tools" / "writer_proof" / "writer_proof.sh"
MAGIC_SCRIPT = ROOT / "tools" / "writer_proof" / "magic_gds.tcl"
CASES = ROOT / "tests" / "cases" / "writer_proof"
BUILD = Path(os.environ.get("LEXADD_BUILD", ROOT / "build")).resolve()

BUILT_CELL = "lexadd__xor2_4t_1"
CASE_CELL = "proof_inverter"
PYTHON = os.environ.get("PYTHON_EXE", "python3")
LIMIT = 120

# Layers that no cell of the library draws, tried in order for the extra-layer case
UNUSED_LAYERS = [(70, 20, "met3.drawing"), (71, 20, "met4.drawing"), (72, 20, "met5.drawing")]

GDS_EDIT = r"""
import sys
import klayout.db as db

path, action = sys.argv[1], sys.argv[2]
arguments = sys.argv[3:]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

def texts():
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            yield index, shape

def only_text(string):
    found = [shape for index, shape in texts() if shape.text_string == string]
    if len(found) != 1:
        sys.exit(f"{len(found)} texts named {string}")
    return found[0]

if action == "add-box":
    layer, datatype, left, bottom, right, upper = map(int, arguments)
    top.shapes(layout.layer(layer, datatype)).insert(db.Box(left, bottom, right, upper))
elif action == "move-box":
    layer, datatype, dx = map(int, arguments)
    shapes = top.shapes(layout.layer(layer, datatype))
    boxes = [shape for shape in shapes.each(db.Shapes.SBoxes | db.Shapes.SPolygons)]
    if not boxes:
        sys.exit(f"no shapes on {layer}/{datatype}")
    largest = max(boxes, key=lambda shape: (shape.bbox().area(), shape.bbox().left, shape.bbox().bottom))
    shapes.transform(largest, db.Trans(dx, 0))
elif action == "move-text":
    shape = only_text(arguments[0])
    shape.text = shape.text.moved(int(arguments[1]), 0)
elif action == "rename-text":
    shape = only_text(arguments[0])
    text = shape.text
    text.string = arguments[1]
    shape.text = text
elif action == "merge":
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        merged = db.Region(shapes).merged()
        kept = [shape.text for shape in shapes.each(db.Shapes.STexts)]
        shapes.clear()
        shapes.insert(merged)
        for text in kept:
            shapes.insert(text)
elif action == "restyle-texts":
    for index, shape in list(texts()):
        text = shape.text
        text.size = 1000
        text.font = 3
        text.halign = db.HAlign.HAlignLeft
        shape.text = text
elif action == "rename-cell":
    top.name = arguments[0]
elif action == "empty":
    layout = db.Layout()
    layout.create_cell(arguments[0])
elif action == "report":
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if not top.shapes(index).is_empty():
            print(f"layer {info.layer} {info.datatype}")
    for index, shape in texts():
        print(f"text {shape.text_string}")
    sys.exit(0)
else:
    sys.exit(f"unknown action {action}")
layout.write(path)
"""


# HELPERS

def klayout(gds, action, *arguments):
    result = subprocess.run([PYTHON, "-c", GDS_EDIT, str(gds), action, *map(str, arguments)],
                            capture_output=True, text=True, timeout=LIMIT)
    assert result.returncode == 0, f"KLayout edit {action} failed: {result.stdout}{result.stderr}"
    return result.stdout


def gds_contents(gds):
    layers, labels = set(), []
    for line in klayout(gds, "report").splitlines():
        kind, _, rest = line.partition(" ")
        if kind == "layer":
            layer, datatype = rest.split()
            layers.add((int(layer), int(datatype)))
        elif kind == "text":
            labels.append(rest)
    return layers, sorted(labels)


def unique_label(gds):
    _, labels = gds_contents(gds)
    unique = [label for label in labels if labels.count(label) == 1]
    assert unique, f"no label of {gds} occurs once"
    return unique[0]


def magic_gds(mag, gds, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = dict(os.environ, WRITER_PROOF_MAG=str(mag.resolve()), WRITER_PROOF_GDS=str(gds.resolve()))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(MAGIC_SCRIPT)],
                            cwd=workdir, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=LIMIT)
    assert result.returncode == 0 and gds.is_file(), f"Magic failed on {mag}: {result.stdout}{result.stderr}"


def run_proof(build, cell, **environment):
    result = subprocess.run([str(DRIVER), "--build", str(build), cell], cwd=ROOT,
                            env=dict(os.environ, **environment), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=4 * LIMIT)
    report_path = Path(build) / "proof" / f"{cell}.txt"
    report = report_path.read_text() if report_path.is_file() else ""
    lines = report.splitlines()
    last = lines[-1] if lines else ""
    if result.returncode == 0:
        assert last == f"PROOF PASS {cell}", report + result.stdout + result.stderr
    else:
        assert result.returncode == 1, f"status {result.returncode}: {result.stdout}{result.stderr}"
        assert last == f"PROOF FAIL {cell}", report + result.stdout + result.stderr
    return result.returncode, report


def assert_pass(build, cell):
    status, report = run_proof(build, cell)
    assert status == 0, report


def assert_fail(build, cell, *expected, **environment):
    status, report = run_proof(build, cell, **environment)
    assert status == 1, report
    for pattern in expected:
        assert re.search(pattern, report, re.MULTILINE), f"no match for {pattern!r} in:\n{report}"
    return report


def rect_lines(text, magic_type):
    lines = text.splitlines()
    start = lines.index(f"<< {magic_type} >>")
    found = []
    for number in range(start + 1, len(lines)):
        if lines[number].startswith("<<"):
            break
        if lines[number].startswith("rect "):
            found.append(number)
    assert found, f"no {magic_type} rectangles"
    return lines, found


def move_largest_rect(mag, magic_type, units):
    lines, numbers = rect_lines(mag.read_text(), magic_type)

    def area(number):
        left, bottom, right, top = map(int, lines[number].split()[1:5])
        return (right - left) * (top - bottom)

    number = max(numbers, key=lambda candidate: (area(candidate), -candidate))
    left, bottom, right, top = map(int, lines[number].split()[1:5])
    lines[number] = f"rect {left + units} {bottom} {right + units} {top}"
    mag.write_text("\n".join(lines) + "\n")


def first_port_label(mag):
    for line in mag.read_text().splitlines():
        if line.startswith("flabel "):
            return line
    raise AssertionError(f"no flabel in {mag}")


# PAIRS

def copy_built(build):
    mag = BUILD / "mag" / f"{BUILT_CELL}.mag"
    gds = BUILD / "gds" / f"{BUILT_CELL}.gds"
    for path in (mag, gds):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run the layout build (make) before the writer proof tests")
    (build / "mag").mkdir(parents=True)
    (build / "gds").mkdir(parents=True)
    shutil.copy(mag, build / "mag")
    shutil.copy(gds, build / "gds")
    return BUILT_CELL


def make_case(build):
    (build / "mag").mkdir(parents=True)
    (build / "gds").mkdir(parents=True)
    mag = build / "mag" / f"{CASE_CELL}.mag"
    shutil.copy(CASES / f"{CASE_CELL}.mag", mag)
    magic_gds(mag, build / "gds" / f"{CASE_CELL}.gds", build / "magic")
    return CASE_CELL


# The built pair is copied inside the test, so that a missing build fails the
# test itself instead of erroring in setup.
@pytest.fixture(params=["case", "built"])
def pair(request, tmp_path):
    build = tmp_path / "build"
    make = make_case if request.param == "case" else copy_built
    return lambda: (build, make(build))


@pytest.fixture
def case(tmp_path):
    build = tmp_path / "build"
    return build, make_case(build)


# BUILT CELL

def test_built_cell_passes():
    for folder in ("mag", "gds"):
        path = BUILD / folder / f"{BUILT_CELL}.{folder}"
        if not path.is_file():
            pytest.fail(f"{path} is missing: run the layout build (make) before the writer proof tests")
    assert_pass(BUILD, BUILT_CELL)


# PLANTED DIFFERENCES

def test_pair_passes(pair):
    assert_pass(*pair())


@pytest.mark.parametrize("magic_type, layer", [("metal1", "68/20 met1.drawing"), ("locali", "67/20 li1.drawing")])
def test_mag_box_moved_5nm_fails(pair, magic_type, layer):
    build, cell = pair()
    move_largest_rect(build / "mag" / f"{cell}.mag", magic_type, 1)
    assert_fail(build, cell, rf"^layer {layer}: \d+ differing areas?, first ")


def test_missing_mag_fails(pair):
    build, cell = pair()
    (build / "mag" / f"{cell}.mag").unlink()
    assert_fail(build, cell, rf"^reason: missing .*{cell}\.mag")


def test_missing_gds_fails(pair):
    build, cell = pair()
    (build / "gds" / f"{cell}.gds").unlink()
    assert_fail(build, cell, rf"^reason: missing .*{cell}\.gds")


def test_extra_layer_fails(pair):
    build, cell = pair()
    gds = build / "gds" / f"{cell}.gds"
    layers, _ = gds_contents(gds)
    layer, datatype, name = next(entry for entry in UNUSED_LAYERS if entry[:2] not in layers)
    klayout(gds, "add-box", layer, datatype, 100, 200, 400, 500)
    assert_fail(build, cell,
                rf"^layer {layer}/{datatype} {re.escape(name)}: 1 differing area, "
                r"first \(0\.100, 0\.200\) to \(0\.400, 0\.500\) um in the layout GDS only")


@pytest.mark.parametrize("distance", [5, 1])
def test_label_moved_fails(pair, distance):
    build, cell = pair()
    gds = build / "gds" / f"{cell}.gds"
    label = unique_label(gds)
    klayout(gds, "move-text", label, distance)
    assert_fail(build, cell,
                rf"^label '{re.escape(label)}' on .* from Magic only$",
                rf"^label '{re.escape(label)}' on .* in the layout GDS only$")


def test_label_renamed_fails(pair):
    build, cell = pair()
    gds = build / "gds" / f"{cell}.gds"
    label = unique_label(gds)
    klayout(gds, "rename-text", label, label + "X")
    assert_fail(build, cell,
                rf"^label '{re.escape(label)}' on .* from Magic only$",
                rf"^label '{re.escape(label)}X' on .* in the layout GDS only$")


def test_gds_box_moved_1nm_fails(pair):
    build, cell = pair()
    klayout(build / "gds" / f"{cell}.gds", "move-box", 68, 20, 1)
    assert_fail(build, cell, r"^layer 68/20 met1\.drawing: \d+ differing areas?, first ")


def test_cell_renamed_fails(pair):
    build, cell = pair()
    klayout(build / "gds" / f"{cell}.gds", "rename-cell", cell + "_renamed")
    assert_fail(build, cell, rf"^top cell: '{cell}' from Magic, '{cell}_renamed' in the layout GDS$")


# SELF-CONTAINED CASE

def test_case_merged_shapes_pass(case):
    build, cell = case
    klayout(build / "gds" / f"{cell}.gds", "merge")
    assert_pass(build, cell)


def test_case_text_size_and_font_are_ignored(case):
    build, cell = case
    klayout(build / "gds" / f"{cell}.gds", "restyle-texts")
    assert_pass(build, cell)


def test_case_mag_label_renamed_fails(case):
    build, cell = case
    mag = build / "mag" / f"{cell}.mag"
    label = first_port_label(mag)
    mag.write_text(mag.read_text().replace(label, label + "X", 1))
    name = label.split()[-1]
    assert_fail(build, cell,
                rf"^label '{name}X' on 67/5 li1\.label at .* from Magic only$",
                rf"^label '{name}' on 67/5 li1\.label at .* in the layout GDS only$")


def test_case_mag_label_moved_fails(case):
    build, cell = case
    mag = build / "mag" / f"{cell}.mag"
    label = first_port_label(mag)
    fields = label.split()
    fields[3:7] = [str(int(value) + 1) if index % 2 == 0 else value for index, value in enumerate(fields[3:7])]
    mag.write_text(mag.read_text().replace(label, " ".join(fields), 1))
    assert_fail(build, cell,
                r"^layer 67/16 li1\.pin: ",
                rf"^label '{fields[-1]}' on 67/5 li1\.label at .* from Magic only$")


def test_case_first_difference_is_independent_of_order(case):
    build, cell = case
    gds = build / "gds" / f"{cell}.gds"
    original = gds.read_bytes()
    for boxes in (((2000, 3000), (1000, 4000)), ((1000, 4000), (2000, 3000))):
        gds.write_bytes(original)
        for left, bottom in boxes:
            klayout(gds, "add-box", 70, 20, left, bottom, left + 200, bottom + 200)
        assert_fail(build, cell,
                    r"^layer 70/20 met3\.drawing: 2 differing areas, "
                    r"first \(1\.000, 4\.000\) to \(1\.200, 4\.200\) um in the layout GDS only$")


@pytest.mark.parametrize("old, new, expected", [
    ("<< metal1 >>\n", "<< metal1 >>\nrect 0 0 10\n", r"a rectangle needs four integers"),
    ("<< metal1 >>\n", "<< metal1 >>\nrect 0 0 0 10\n", r"positive width and height"),
    ("string MASKHINTS_NSDM 0 -38 276 200", "string MASKHINTS_NSDM 0 -38 276 200 7", r"multiple of four"),
    ("<< end >>\n", "", r"no '<< end >>' line"),
    ("tech sky130A", "tech nokit", r"technology nokit"),
    ("flabel locali s 20 260", "flabel locali - 20 260", r"an flabel needs"),
])
def test_case_garbled_mag_fails(case, old, new, expected):
    build, cell = case
    mag = build / "mag" / f"{cell}.mag"
    text = mag.read_text()
    assert old in text
    mag.write_text(text.replace(old, new, 1))
    assert_fail(build, cell, expected, r"^reason: garbled ")


def test_case_unknown_magic_type_fails(case):
    build, cell = case
    mag = build / "mag" / f"{cell}.mag"
    mag.write_text(mag.read_text().replace("<< metal1 >>", "<< metal9 >>", 1))
    assert_fail(build, cell, r"^reason: Magic reported: .*(format error|Unrecognized)")


def test_case_unreadable_gds_fails(case):
    build, cell = case
    (build / "gds" / f"{cell}.gds").write_bytes(b"not a stream file\n" * 8)
    assert_fail(build, cell, r"^error: cannot read layout GDS ", r"^reason: KLayout comparison could not run$")


def test_case_empty_comparison_fails(case):
    build, cell = case
    (build / "mag" / f"{cell}.mag").write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n")
    klayout(build / "gds" / f"{cell}.gds", "empty", cell)
    assert_fail(build, cell, r"^error: nothing to compare")


def test_case_empty_layout_gds_fails(case):
    build, cell = case
    klayout(build / "gds" / f"{cell}.gds", "empty", cell)
    assert_fail(build, cell, r"^error: layout GDS .* holds no shapes$")


def test_case_time_out_fails(case, tmp_path):
    build, cell = case
    tools = tmp_path / "tools"
    fake_tool(tools, "magic", "exec sleep 60")
    path = f"{tools}{os.pathsep}{os.environ['PATH']}"
    assert_fail(build, cell, r"^reason: Magic timed out after 3 s or was killed \(status 124\)$",
                PATH=path, WRITER_PROOF_TIMEOUT="3")


def fake_tool(folder, name, body):
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def test_case_magic_failing_fails(case, tmp_path):
    build, cell = case
    tools = tmp_path / "tools"
    fake_tool(tools, "magic", "echo crashed; exit 139")
    path = f"{tools}{os.pathsep}{os.environ['PATH']}"
    assert_fail(build, cell, r"^reason: Magic exited with status 139", PATH=path)


def test_case_magic_writing_nothing_fails(case, tmp_path):
    build, cell = case
    tools = tmp_path / "tools"
    fake_tool(tools, "magic", "exit 0")
    path = f"{tools}{os.pathsep}{os.environ['PATH']}"
    assert_fail(build, cell, r"^reason: Magic did not finish writing GDS", PATH=path)


def test_case_klayout_crash_fails(case, tmp_path):
    build, cell = case
    real = shutil.which(PYTHON)
    python = fake_tool(tmp_path / "tools", "python",
                       f'case "$1" in *compare.py) echo Traceback; exit 1 ;; esac\nexec "{real}" "$@"')
    assert_fail(build, cell, r"^reason: KLayout comparison crashed with status 1$", PYTHON_EXE=str(python))


def test_case_mag_check_crash_fails(case, tmp_path):
    build, cell = case
    python = fake_tool(tmp_path / "tools", "python", "echo Traceback; exit 1")
    assert_fail(build, cell, r"^reason: the \.mag check crashed with status 1$", PYTHON_EXE=str(python))


def test_case_missing_python_fails(case, tmp_path):
    build, cell = case
    assert_fail(build, cell, r"^reason: Python .* not found", PYTHON_EXE=str(tmp_path / "nopython"))


def test_case_stale_pass_is_removed(case):
    build, cell = case
    assert_pass(build, cell)
    (build / "gds" / f"{cell}.gds").unlink()
    report = assert_fail(build, cell)
    assert "PROOF PASS" not in report
