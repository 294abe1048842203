import os
from pathlib import Path

import pytest

from errorguard import platform, template as rules


def test_tracks_follow_the_template():
    lines = platform.tracks(rules.load()).splitlines()
    assert lines[0].startswith("# written by errorguard/platform.py")
    assert lines[1:] == [f"make_tracks Metal{layer} -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42"
                         for layer in range(1, 6)]


def test_platform_folder(tmp_path, views):
    out = tmp_path / "platform"
    platform.write(out, views, rules.load(), Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    for name in ("config.mk", "rules.mk", "make_tracks.tcl", "tapcell.tcl", "pdn.tcl", "lef/tech.lef", "lef/eghv.lef",
                 "sg13g2.lyt", "sg13g2.map"):
        assert (out / name).is_file(), name
    assert f"<map-file>{(out / 'sg13g2.map').resolve()}</map-file>" in (out / "sg13g2.lyt").read_text()
    lef = (out / "lef" / "eghv.lef").read_text()
    assert lef.index("SITE eghvSite") < lef.index("MACRO eghv_inv_1") < lef.index("MACRO eghv_tap")
    assert lef.count("END LIBRARY") == 1
    assert "export TAP_SPACING = 40\n" in (out / "rules.mk").read_text()


def test_missing_views_fail(tmp_path, views):
    with pytest.raises(platform.PlatformError, match="eghv_tt.lib"):
        platform.write(tmp_path / "platform", tmp_path, rules.load(), Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    with pytest.raises(platform.PlatformError, match="sg13g2_tech.lef"):
        platform.write(tmp_path / "platform", views, rules.load(), tmp_path / "nokit")


def test_garbled_lef_fails(tmp_path, views):
    folder = tmp_path / "lef"
    folder.mkdir()
    (folder / "eghv_site.lef").write_text((views / "lef" / "eghv_site.lef").read_text())
    (folder / "eghv_inv_1.lef").write_text("VERSION 5.8 ;\n")
    with pytest.raises(platform.PlatformError, match="eghv_inv_1.lef"):
        platform.library_lef(folder)


def test_main_without_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert platform.main(["--out", str(tmp_path / "platform")]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_platform_takes_the_named_liberty(tmp_path, views):
    liberty = tmp_path / "liberty"
    liberty.mkdir()
    for corner in ("tt", "ss"):
        (liberty / f"eghv_{corner}.lib").write_text(f"library (eghv_{corner}) {{ }}\n")
    out = tmp_path / "platform"
    platform.write(out, views, rules.load(), Path(os.environ.get("PDK_ROOT", "/opt/pdk")), liberty)
    assert (out / "lib" / "eghv_ss.lib").read_text() == "library (eghv_ss) { }\n"
    assert "$(PLATFORM_DIR)/lib/eghv_tt.lib" in (out / "config.mk").read_text()
    (liberty / "eghv_ss.lib").unlink()
    with pytest.raises(platform.PlatformError, match="eghv_ss.lib"):
        platform.write(tmp_path / "again", views, rules.load(), Path(os.environ.get("PDK_ROOT", "/opt/pdk")), liberty)
