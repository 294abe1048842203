from pathlib import Path

import pytest

from errorguard import build

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def views(tmp_path_factory):
    """Freshly built GDS and LEF views, with the committed Liberty beside them as the platform needs it."""
    folder = tmp_path_factory.mktemp("views")
    assert build.main(["--out", str(folder)]) == 0
    (folder / "lib").mkdir()
    for corner in ("tt", "ss"):
        (folder / "lib" / f"eghv_{corner}.lib").write_text((ROOT / "lib" / f"eghv_{corner}.lib").read_text())
    return folder
