"""Write the OpenROAD-flow-scripts platform folder of the row library: python -m errorguard.platform --out DIR."""

import argparse
import os
import shutil
import sys
from pathlib import Path

from errorguard import template as rules

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "block" / "platform"
KIT_TECH = Path("ihp-sg13g2/libs.tech/klayout/tech")
KIT_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
HEADER = "# written by errorguard/platform.py from rules/template.toml; do not edit\n"

# routing layers by direction in the kit's technology LEF
HORIZONTAL = ("Metal1", "Metal3", "Metal5")
VERTICAL = ("Metal2", "Metal4")


class PlatformError(RuntimeError):
    pass


def tracks(template):
    """make_tracks for Metal1 to Metal5: rows of tracks on the template's track pitch, columns on its pin tracks."""
    pitch_y, pitch_x = template.raw["row"]["track_pitch"], template.raw["pins"]["pitch"]
    offset_x = template.raw["pins"]["offset"]
    lines = [HEADER]
    for layer in sorted(HORIZONTAL + VERTICAL):
        lines.append(f"make_tracks {layer} -x_offset {offset_x:g} -x_pitch {pitch_x:g} -y_offset 0 -y_pitch {pitch_y:g}\n")
    return "".join(lines)


def settings(template):
    """Values of the rule table that the platform's Tcl and make files read."""
    low, high = template.vddl_band
    values = {
        "PLACE_SITE": template.raw["site"]["name"],
        "SITE_WIDTH": f"{template.site:g}",
        "ROW_HEIGHT": f"{template.height:g}",
        "TAP_CELL": template.raw["tap"]["cell"],
        "TAP_SPACING": f"{template.raw['tap']['spacing']:g}",
        "RAIL_WIDTH": f"{template.raw['row']['rail_width']:g}",
        "VDDL_BAND": f"{low:g} {high:g}",
    }
    return HEADER + "".join(f"export {name} = {value}\n" for name, value in values.items())


def library_lef(folder):
    """Site and macros of the built LEF views in one file, the site first."""
    folder = Path(folder)
    site = folder / "eghv_site.lef"
    macros = sorted(path for path in folder.glob("*.lef") if path != site)
    if not site.is_file() or not macros:
        raise PlatformError(f"{folder}: no site or no cell LEF; run make cells first")
    parts = []
    for path in [site] + macros:
        text = path.read_text()
        start = text.find("SITE " if path == site else "MACRO ")
        end = text.rfind("END LIBRARY")
        if start < 0 or end < start:
            raise PlatformError(f"{path}: not a LEF of one site or macro")
        parts.append(text[start:end].rstrip() + "\n")
    return 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n' + "\n".join(parts) + "\nEND LIBRARY\n"


def write(out, views, template, pdk_root, liberty=None):
    out, views, pdk_root = Path(out), Path(views), Path(pdk_root)
    liberty = views / "lib" if liberty is None else Path(liberty)
    kit = {"lef/tech.lef": pdk_root / KIT_LEF}
    kit.update({name: pdk_root / KIT_TECH / name for name in ("sg13g2.lyt", "sg13g2.lyp", "sg13g2.map")})
    libraries = [liberty / "eghv_tt.lib", liberty / "eghv_ss.lib"]
    needed = list(kit.values()) + libraries
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise PlatformError(f"missing: {', '.join(missing)}")

    if out.exists():
        shutil.rmtree(out)
    (out / "lef").mkdir(parents=True)
    (out / "lib").mkdir()
    for path in libraries:
        shutil.copyfile(path, out / "lib" / path.name)

    # kit files, copied at run time only
    for name, source in kit.items():
        shutil.copyfile(source, out / name)

    # The flow reads the technology file from its results folder, so the layer map needs a full path.
    lyt = out / "sg13g2.lyt"
    text = lyt.read_text()
    if text.count("<map-file>sg13g2.map</map-file>") != 1:
        raise PlatformError(f"{kit['sg13g2.lyt']}: no single map-file entry for sg13g2.map")
    lyt.write_text(text.replace("<map-file>sg13g2.map</map-file>", f"<map-file>{(out / 'sg13g2.map').resolve()}</map-file>"))

    (out / "lef" / "eghv.lef").write_text(library_lef(views / "lef"))
    (out / "make_tracks.tcl").write_text(tracks(template))
    (out / "rules.mk").write_text(settings(template))
    for source in sorted(SOURCES.iterdir()):
        if source.is_file():
            shutil.copyfile(source, out / source.name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "platform")
    parser.add_argument("--views", type=Path, default=ROOT / "build", help="folder of the built LEF views")
    parser.add_argument("--liberty", type=Path, default=ROOT / "lib", help="folder of eghv_tt.lib and eghv_ss.lib")
    parser.add_argument("--rules", type=Path, default=rules.DEFAULT)
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise PlatformError("PDK_ROOT is not set")
        write(args.out, args.views, rules.load(args.rules), pdk_root, args.liberty)
    except (PlatformError, rules.TemplateError, OSError) as error:
        print(f"platform: {error}", file=sys.stderr)
        return 1
    print(f"platform: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
