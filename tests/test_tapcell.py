import os
import subprocess
from pathlib import Path

import pytest

from errorguard import blockcheck, platform, template as rules

ROW = 10.08
SITE = 0.48


@pytest.fixture(scope="module")
def folder(views):
    out = views / "platform"
    platform.write(out, views, rules.load(), Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    return out


def taps_after_tapcell(folder, tmp_path, sites, rows, spacing="40"):
    """The platform's tapcell step on an empty core of sites x rows, written out as DEF."""
    netlist, script, out = tmp_path / "empty.v", tmp_path / "tapcell.tcl", tmp_path / "taps.def"
    netlist.write_text("module empty ();\nendmodule\n")
    width, height = round(sites * SITE, 4), round(rows * ROW, 4)
    script.write_text(f"read_lef {folder / 'lef' / 'tech.lef'}\nread_lef {folder / 'lef' / 'eghv.lef'}\n"
                      f"read_verilog {netlist}\nlink_design empty\n"
                      f"initialize_floorplan -site eghvSite -die_area {{0 0 {width + 19.2:g} {height + 20.16:g}}} "
                      f"-core_area {{9.6 10.08 {width + 9.6:g} {height + 10.08:g}}}\n"
                      f"source {folder / 'tapcell.tcl'}\nwrite_def {out}\nexit\n")
    environment = dict(os.environ, TAP_CELL="eghv_tap", TAP_SPACING=spacing)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
                            capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return out, result.stdout


# 83 sites is the widest step under 40 um; around it, and a core several times wider
@pytest.mark.parametrize("sites", [2, 83, 84, 85, 86, 167, 417])
def test_taps_at_most_40_um_apart_at_any_width(folder, tmp_path, sites):
    out, log = taps_after_tapcell(folder, tmp_path, sites, 2)
    found = blockcheck.tap_gaps(out, "eghv_tap", 40.0)
    assert len(found) == 2 and all(row.passed for row in found), found
    assert all(row.widest <= 40.0 for row in found)
    assert "in 2 rows" in log


def test_step_narrower_than_the_tap_stops(folder, tmp_path):
    with pytest.raises(AssertionError, match="narrower than the tap"):
        taps_after_tapcell(folder, tmp_path, 20, 1, spacing="0.3")
