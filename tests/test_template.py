import dataclasses
import json
import os
import re
from pathlib import Path

import pytest

from errorguard.template import DEFAULT, KIT, KIT_DECKS, TemplateError, load


def variant(tmp_path, changes):
    """The committed table with each line that starts with a key of changes replaced by its value."""
    text = DEFAULT.read_text()
    for start, line in changes.items():
        pattern = re.compile(rf"^{re.escape(start)}.*$", re.MULTILINE)
        assert len(pattern.findall(text)) == 1, f"{start!r} is not on exactly one line of {DEFAULT}"
        text = pattern.sub(lambda match: line, text)
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


def test_committed_table():
    template = load()
    assert template.tracks == 24
    assert template.height == pytest.approx(10.08)


@pytest.mark.parametrize("start, line, message", [
    ("rail_width = ", "", r"row: missing entry rail_width"),
    ("rail_width = ", "rail_width = 0.44\ncolour = 1", r"row: unknown entry colour"),
    ("rail_width = ", 'rail_width = "0.44"', r"row\.rail_width: expected a positive number"),
    ("rail_width = ", "rail_width = -0.44", r"row\.rail_width: expected a positive number"),
    ("rail_width = ", "rail_width = 0.443", r"row\.rail_width: 0\.443 is off the 0\.005 um grid"),
    ("trunks = ", 'trunks = [6, 7, "8", 9]', r"channel\.trunks\[2\]: expected a whole number"),
    ("height = ", "height = 10.0", r"row\.height 10\.0 is not a whole number of 0\.42 um tracks"),
    ("kit = ", 'kit = "nokit"', r"kit must be ihp-sg13g2, not 'nokit'"),
    ("trunks = ", "trunks = [6, 7, 8, 9, 10, 11, 12, 13, 15, 16]", r"channel: a track is listed twice"),
    ("top = ", "top = 24", r"channel: levels must lie between bottom and top, inside the row"),
    ("access_points = ", "access_points = 0", r"pins\.access_points: expected a whole number of at least 1, got 0"),
    ("sites = ", "sites = 0", r"tap\.sites: expected a whole number of at least 1, got 0"),
    ("sites = ", "sites = true", r"tap\.sites: expected a whole number of at least 1, got True"),
])
def test_bad_entry(tmp_path, start, line, message):
    with pytest.raises(TemplateError, match=message):
        load(variant(tmp_path, {start: line}))


def test_no_channel_levels(tmp_path):
    with pytest.raises(TemplateError, match=r"channel\.ring_rows"):
        load(variant(tmp_path, {"trunks = ": "trunks = []", "ring_rows = ": "ring_rows = []"}))


def test_vddl_track_outside_the_row(tmp_path):
    with pytest.raises(TemplateError, match="vddl: the track"):
        load(variant(tmp_path, {"track = ": "track = 30"}))


# stack limits, each at its legal edge and one grid step past it
@pytest.mark.parametrize("start, legal, past, rule", [
    ("nwell_bottom = ", "5.08", "5.085", "NW.e1"),
    ("nwell_bottom = ", "5.00", "4.995", "NW.f1"),
    ("pmos_psd_bottom = ", "6.96", "6.965", "pSD.i1"),
    ("rail_width = ", "0.26", "0.25", "M1.c1"),
])
def test_stack_limit(tmp_path, start, legal, past, rule):
    load(variant(tmp_path, {start: start + legal}))
    with pytest.raises(TemplateError, match=re.escape(f"({rule})")):
        load(variant(tmp_path, {start: start + past}))


# limits that no cell could meet, at the legal edge and one step past it
@pytest.mark.parametrize("start, legal, past, message", [
    ("contact_pitch = ", "0.72", "0.715", "ring.contact_pitch: 0.715 is under 0.72 um"),
    ("sites = ", "82", "83", "tap.sites: 83 sites leave no room for a cell between two taps 40.0 um apart"),
])
def test_no_cell_meets(tmp_path, start, legal, past, message):
    load(variant(tmp_path, {start: start + legal}))
    with pytest.raises(TemplateError, match=re.escape(message)):
        load(variant(tmp_path, {start: start + past}))


# The pad side is the greater of the Via1 enclosure and the Metal1 minimum area.
@pytest.mark.parametrize("area, side", [("0.09", 0.30), ("0.04", 0.29)])
def test_via_pad_takes_greater_limit(tmp_path, area, side):
    committed = load()
    template = dataclasses.replace(committed, rules={**committed.rules, "M1.d": float(area)})
    assert template.via_pad == (pytest.approx(side), pytest.approx(side))


def test_unreadable_file(tmp_path):
    with pytest.raises(TemplateError, match="cannot read"):
        load(tmp_path / "absent.toml")
    with pytest.raises(TemplateError, match="cannot read"):
        load(tmp_path)


def test_not_toml(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text('kit = "ihp-sg13g2"\n[row\nheight = 10.08\n')
    with pytest.raises(TemplateError, match="garbled TOML"):
        load(path)


# the smallest device of each model must be drawable: gate at most the longest that the pitch holds, Activ wide
# enough for a contact column (Cnt.a plus twice Cnt.c)
@pytest.mark.parametrize("old, legal, past, message", [
    ("min_length = 0.45", "min_length = 0.58", "min_length = 0.585", r"sg13_hv_nmos\.min_length 0\.585 is over 0\.58 um"),
    ("min_length = 0.40", "min_length = 0.58", "min_length = 0.585", r"sg13_hv_pmos\.min_length 0\.585 is over 0\.58 um"),
    ("min_width = 0.30\n\n[devices.sg13_hv_pmos]", "min_width = 0.30\n\n[devices.sg13_hv_pmos]",
     "min_width = 0.295\n\n[devices.sg13_hv_pmos]", r"sg13_hv_nmos\.min_width 0\.295 is under 0\.30 um"),
])
def test_smallest_device_limit(tmp_path, old, legal, past, message):
    text = DEFAULT.read_text()
    assert text.count(old) == 1
    for new, fails in ((legal, False), (past, True)):
        path = tmp_path / "template.toml"
        path.write_text(text.replace(old, new))
        if fails:
            with pytest.raises(TemplateError, match=message):
                load(path)
        else:
            assert load(path).longest_gate == pytest.approx(0.58)


def test_error_names_the_file_and_quotes_dotted_rules(tmp_path):
    path = variant(tmp_path, {'"Cnt.f" = ': '"Cnt.f" = 0.1101'})
    with pytest.raises(TemplateError) as caught:
        load(path)
    assert str(caught.value) == f'{path}: kit_rules."Cnt.f": 0.1101 is off the 0.005 um grid'
    assert "\n" not in str(caught.value)


def test_rule_values_are_the_kits(tmp_path):
    with pytest.raises(TemplateError, match=r'kit_rules\."Cnt\.b": 0\.175 differs from the kit\'s 0\.18 \(Cnt_b in '):
        load(variant(tmp_path, {'"Cnt.b" = ': '"Cnt.b" = 0.175'}))
    with pytest.raises(TemplateError, match=r'kit_rules\."M2\.b": 0\.22 differs from the kit\'s 0\.21 \(Mn_b in '):
        load(variant(tmp_path, {'"M2.b" = ': '"M2.b" = 0.22'}))


def kit_folder(tmp_path, table=None, maximal=None):
    """A copy of the kit's two rule value files, either replaced by the text given."""
    folder = tmp_path / "kit"
    folder.mkdir()
    decks = rules_folder()
    for name, text in (("sg13g2_tech_default.json", table), ("sg13g2_maximal.drc", maximal)):
        if text != "absent":
            (folder / name).write_text((decks / name).read_text() if text is None else text)
    return folder


def rules_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / KIT_DECKS


@pytest.mark.parametrize("table, maximal, message", [
    ("absent", None, "cannot read the kit's rule values"),
    ("{", None, "cannot read the kit's rule values"),
    ('{"rules": {}}', None, "cannot read the kit's rule values"),
    ('{"drc_rules": []}', None, "the kit's rule values are not a table"),
    ('{"drc_rules": {"grid": "0.005"}}', None, "the kit's grid is '0.005', not 0.005 um"),
    ('{"drc_rules": {"grid": 0.001}}', None, "the kit's grid is 0.001, not 0.005 um"),
    (None, "absent", "cannot read the kit's maximal deck"),
    (None, "", 'kit_rules."M2.c1": the kit has no Mn_c1'),
    (None, 'output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.04")', "kit_rules.\"M2.c1\": 0.05 differs from the kit's 0.04 (M2.c1 in"),
])
def test_missing_or_garbled_kit_values(tmp_path, table, maximal, message):
    with pytest.raises(TemplateError, match=re.escape(message)):
        load(kit=kit_folder(tmp_path, table, maximal))


def test_kit_values_read_from_both_files(tmp_path):
    assert load(kit=kit_folder(tmp_path)).rule("M2.c1") == 0.05


def test_rule_missing_from_the_kit_table(tmp_path):
    values = json.loads((rules_folder() / "sg13g2_tech_default.json").read_text())["drc_rules"]
    del values["Gat_d"]
    with pytest.raises(TemplateError, match=r'kit_rules\."Gat\.d": the kit has no Gat_d'):
        load(kit=kit_folder(tmp_path, json.dumps({"drc_rules": values})))


def test_kit_value_that_is_not_a_number(tmp_path):
    values = json.loads((rules_folder() / "sg13g2_tech_default.json").read_text())["drc_rules"]
    values["Cnt_a"] = "No value"
    with pytest.raises(TemplateError, match=r"the kit's Cnt_a is 'No value', not a number"):
        load(kit=kit_folder(tmp_path, json.dumps({"drc_rules": values})))
