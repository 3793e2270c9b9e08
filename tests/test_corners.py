import dataclasses
import os
import re
import tomllib
from pathlib import Path

import pytest

from nodred import corners
from nodred.corners import Corner, CornerError

LOCKED = corners.DEFAULT_LIMITS
TABLE = corners.DEFAULT_CORNERS

# expected corner table
EXPECTED = [
    Corner("tt_025C_1v80", "tt", 1.80, 25, "nominal", "ngspice()"),
    Corner("ss_100C_1v60", "ss", 1.60, 100, "maximum", "ngspice(hrhc)"),
    Corner("ff_n40C_1v95", "ff", 1.95, -40, "minimum", "ngspice(lrlc)"),
]


def edit_corner(text: str, name: str, set_: dict | None = None, drop=()) -> str:
    """TOML text with one corner table edited, keys in drop removed and keys in set_ given raw values."""
    blocks = re.split(r"(?m)^(?=\[\[)", text)
    hits = [i for i, block in enumerate(blocks) if block.startswith("[[corner]]") and f'name = "{name}"' in block]
    assert len(hits) == 1, name
    set_ = set_ or {}
    lines = []
    for line in blocks[hits[0]].splitlines(keepends=True):
        key = line.split("=", 1)[0].strip()
        if "=" in line and (key in drop or key in set_):
            continue
        lines.append(line)
        if line.startswith("[[corner]]"):
            lines.extend(f"{key} = {value}\n" for key, value in set_.items())
    blocks[hits[0]] = "".join(lines)
    return "".join(blocks)


def write_limits(tmp_path: Path, name: str, set_: dict | None = None, drop=()) -> Path:
    """A copy of the locked limits file with one corner edited."""
    text = LOCKED.read_text()
    edited = edit_corner(text, name, set_, drop)
    assert edited != text
    # the copy is the locked file but for that one corner
    before, after = tomllib.loads(text), tomllib.loads(edited)
    assert {k: v for k, v in before.items() if k != "corner"} == {k: v for k, v in after.items() if k != "corner"}
    for old, new in zip(before["corner"], after["corner"], strict=True):
        if old["name"] != name:
            assert new == old
    path = tmp_path / "clock_nets.limits.toml"
    path.write_text(edited)
    return path


# files as they are

def test_corner_table():
    assert corners.load(TABLE) == EXPECTED
    assert corners.load() == EXPECTED


def test_locked_pairing():
    assert corners.pairing(LOCKED) == {
        "tt_025C_1v80": "nominal",
        "ss_100C_1v60": "maximum",
        "ff_n40C_1v95": "minimum",
    }


def test_corner_table_against_the_locked_file():
    table = corners.load(TABLE)
    corners.check_pairing(table, LOCKED)
    spec = corners.limits_corners(LOCKED)
    assert [c.name for c in table] == list(spec)
    for c in table:
        assert (c.rc, c.process, c.vdd, c.temp) == (
            spec[c.name]["rc"], spec[c.name]["process"], spec[c.name]["vdd"], spec[c.name]["temp"],
        )


def test_magic_styles_follow_the_rc_corner():
    # magic variants () nominal, (hrhc) high R and C, (lrlc) low R and C
    variant = {"nominal": "()", "maximum": "(hrhc)", "minimum": "(lrlc)"}
    for c in corners.load(TABLE):
        assert c.magic_style == "ngspice" + variant[c.rc]


def test_magic_styles_exist_in_the_kit():
    tech = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.tech"
    match = re.search(r"^\s*style\s+ngspice\s+variants\s+(\S+)", tech.read_text(), re.M)
    assert match, f"no ngspice extraction style in {tech}"
    variants = match.group(1).split(",")
    for c in corners.load(TABLE):
        assert c.magic_style.startswith("ngspice(")
        assert c.magic_style[len("ngspice"):] in variants, c


# pairing changed in the limits copy

@pytest.mark.parametrize(
    "name, set_, drop, became",
    [
        # a nominal corner made maximum
        ("tt_025C_1v80", {"res": '"high"', "cap": '"high"'}, (), "maximum"),
        # a maximum corner made nominal
        ("ss_100C_1v60", {}, ("res", "cap"), "nominal"),
        # a minimum corner made maximum, a maximum made minimum
        ("ff_n40C_1v95", {"res": '"high"', "cap": '"high"'}, (), "maximum"),
        ("ss_100C_1v60", {"res": '"low"', "cap": '"low"'}, (), "minimum"),
    ],
)
def test_changed_pairing_fails(tmp_path, name, set_, drop, became):
    limits = write_limits(tmp_path, name, set_, drop)
    assert corners.pairing(limits)[name] == became
    with pytest.raises(CornerError, match=rf"corner {name}: RC corner \w+, the limits file pairs it with {became}"):
        corners.check_pairing(corners.load(TABLE), limits)


@pytest.mark.parametrize(
    "set_, drop",
    [
        ({"res": '"high"', "cap": '"low"'}, ()),
        ({"res": '"low"', "cap": '"high"'}, ()),
        ({"res": '"high"'}, ("cap",)),  # one given, the other not
        ({"cap": '"low"'}, ("res",)),
    ],
)
def test_res_cap_disagree(tmp_path, set_, drop):
    limits = write_limits(tmp_path, "ss_100C_1v60", set_, drop)
    with pytest.raises(CornerError, match=r"ss_100C_1v60.*disagree") as info:
        corners.pairing(limits)
    assert str(limits) in str(info.value)
    with pytest.raises(CornerError, match="disagree"):
        corners.check_pairing(corners.load(TABLE), limits)


@pytest.mark.parametrize("value", ['"medium"', '"High"', '"maximum"', '""', "1", "true"])
def test_res_cap_unknown_value(tmp_path, value):
    limits = write_limits(tmp_path, "tt_025C_1v80", {"res": value, "cap": value})
    with pytest.raises(CornerError, match=r"tt_025C_1v80.*res = .*must be \"high\" or \"low\" or absent"):
        corners.pairing(limits)


def test_unknown_key_in_the_limits_corner(tmp_path):
    limits = write_limits(tmp_path, "tt_025C_1v80", {"resistance": '"high"'})
    with pytest.raises(CornerError, match="unknown keys"):
        corners.pairing(limits)


@pytest.mark.parametrize(
    "set_, message",
    [
        ({"process": '"sf"'}, r"process 'tt', the limits file says 'sf'"),
        ({"vdd": "1.7"}, r"vdd 1.8 V, the limits file says 1.7 V"),
        ({"temp": "27"}, r"temp 25 C, the limits file says 27 C"),
    ],
)
def test_process_vdd_temp_differ_in_the_limits(tmp_path, set_, message):
    limits = write_limits(tmp_path, "tt_025C_1v80", set_)
    with pytest.raises(CornerError, match=message):
        corners.check_pairing(corners.load(TABLE), limits)


def test_corner_only_in_the_limits(tmp_path):
    limits = tmp_path / "clock_nets.limits.toml"
    limits.write_text(
        LOCKED.read_text()
        + '\n[[corner]]\nname = "ss_n40C_1v60"\nprocess = "ss"\nvdd = 1.6\ntemp = -40\nres = "high"\ncap = "high"\n'
    )
    with pytest.raises(CornerError, match=r"corner ss_n40C_1v60: in .*, not in the corner table"):
        corners.check_pairing(corners.load(TABLE), limits)


def test_corner_dropped_from_the_limits(tmp_path):
    text = LOCKED.read_text()
    blocks = re.split(r"(?m)^(?=\[\[)", text)
    kept = [b for b in blocks if 'name = "ff_n40C_1v95"' not in b]
    assert len(kept) == len(blocks) - 1
    limits = tmp_path / "clock_nets.limits.toml"
    limits.write_text("".join(kept))
    with pytest.raises(CornerError, match=r"corner ff_n40C_1v95: in the corner table, not in"):
        corners.check_pairing(corners.load(TABLE), limits)


# corner table changed

def test_corner_missing_from_the_table():
    with pytest.raises(CornerError, match=r"corner ff_n40C_1v95: in .*, not in the corner table"):
        corners.check_pairing(corners.load(TABLE)[:2], LOCKED)


def test_corner_only_in_the_table():
    extra = Corner("tt_100C_1v80", "tt", 1.8, 100, "nominal", "ngspice()")
    with pytest.raises(CornerError, match=r"corner tt_100C_1v80: in the corner table, not in"):
        corners.check_pairing(corners.load(TABLE) + [extra], LOCKED)


@pytest.mark.parametrize(
    "name, change, message",
    [
        ("tt_025C_1v80", {"rc": "maximum"}, "RC corner maximum, the limits file pairs it with nominal"),
        ("ss_100C_1v60", {"rc": "nominal"}, "RC corner nominal, the limits file pairs it with maximum"),
        ("ff_n40C_1v95", {"process": "fs"}, "process 'fs'"),
        ("ff_n40C_1v95", {"vdd": 1.76}, "vdd 1.76 V"),
        ("ss_100C_1v60", {"temp": -40.0}, "temp -40 C"),
    ],
)
def test_table_corner_differs(name, change, message):
    table = [dataclasses.replace(c, **change) if c.name == name else c for c in corners.load(TABLE)]
    with pytest.raises(CornerError, match=re.escape(f"corner {name}: {message}")):
        corners.check_pairing(table, LOCKED)


def test_table_copy_with_rc_changed(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text(edit_corner(TABLE.read_text(), "ss_100C_1v60", {"rc": '"nominal"'}))
    table = corners.load(path)
    with pytest.raises(CornerError, match="ss_100C_1v60: RC corner nominal"):
        corners.check_pairing(table, LOCKED)


@pytest.mark.parametrize(
    "set_, drop, message",
    [
        ({"rc": '"typical"'}, (), "rc 'typical' is not one of"),
        ({}, ("magic_style",), "no magic_style"),
        ({}, ("rc",), "no rc"),
        ({"extractor": '"magic"'}, (), "unknown keys"),
        ({"vdd": "1.7"}, (), "vdd 1.7 .*disagree with the name"),
        ({"temp": "27"}, (), "temp 27 .*disagree with the name"),
        ({"process": '"ss"'}, (), "process 'ss' .*disagree with the name"),
        ({"vdd": '"1.8"'}, (), "not a positive number of volts"),
        ({"name": '"typical"'}, (), "not a kit corner name"),
    ],
)
def test_bad_corner_table(tmp_path, set_, drop, message):
    path = tmp_path / "corners.toml"
    path.write_text(edit_corner(TABLE.read_text(), "tt_025C_1v80", set_, drop))
    with pytest.raises(CornerError, match=message) as info:
        corners.load(path)
    assert str(path) in str(info.value)


def test_duplicate_corner_in_the_table(tmp_path):
    text = TABLE.read_text()
    block = re.search(r'(?ms)^\[\[corner\]\]\nname = "tt_025C_1v80".*?(?=^\[\[|\Z)', text).group()
    path = tmp_path / "corners.toml"
    path.write_text(text + "\n" + block)
    with pytest.raises(CornerError, match="listed twice"):
        corners.load(path)


def test_not_toml(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text("[[corner]\nname = tt\n")
    with pytest.raises(CornerError, match="not valid TOML"):
        corners.load(path)


# every locked file that names corners

def test_every_locked_file_with_corners_is_found():
    names = [path.name for path in corners.locked_files()]
    assert names == ["clock_cells.limits.toml", "clock_nets.limits.toml"]


@pytest.mark.parametrize("locked", corners.locked_files(), ids=lambda path: path.name)
def test_corner_table_against_each_locked_file(locked):
    table = corners.load(TABLE)
    corners.check_pairing(table, locked)
    spec = corners.limits_corners(locked)
    assert [corner.name for corner in table] == list(spec)
    assert [spec[corner.name]["rc"] for corner in table] == ["nominal", "maximum", "minimum"]


@pytest.mark.parametrize("name, set_", [
    ("tt_025C_1v80", {"res": '"high"', "cap": '"high"'}),
    ("ss_100C_1v60", {"res": '"low"', "cap": '"low"'}),
    ("ff_n40C_1v95", {}),
])
def test_a_second_locked_file_that_pairs_one_corner_otherwise_fails(tmp_path, name, set_):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "clock_nets.limits.toml").write_text(LOCKED.read_text())
    other = folder / "clock_cells.limits.toml"
    other.write_text(edit_corner(LOCKED.read_text(), name, set_, drop=("res", "cap")))
    found = corners.locked_files(folder)
    assert found == [other, folder / "clock_nets.limits.toml"]
    corners.check_pairing(corners.load(TABLE), found[1])
    with pytest.raises(CornerError, match=f"corner {name}: RC corner"):
        corners.check_pairing(corners.load(TABLE), found[0])


def test_a_folder_without_a_locked_corner_fails(tmp_path):
    (tmp_path / "reduction.limits.toml").write_text('kind = "models"\n')
    with pytest.raises(CornerError, match="no limits file names a corner"):
        corners.locked_files(tmp_path)
