"""Critical charge bench qcrit_lgcp, run by signoff once per corner: python -m errorguard.benches.qcrit_lgcp."""

import sys

from errorguard import qcrit
from errorguard.benches import qcrit_dlhq
from errorguard.characterise import ngspice

CELL = qcrit.CELLS["eghv_lgcp_1"]
NAME = "qcrit_lgcp"
FIGURES = {"storage": "storage_min_fc", "clock": "clock_min_fc"}

# Signoff hands a command bench the netlist of its own cell only, so the load's is taken from the build.
LOAD = qcrit.ROOT / "build" / "extracted" / "eghv_dlhq_1.spice"


def main(argv=None, environ=None, run=ngspice.run, load=LOAD):
    return qcrit_dlhq.bench(CELL, NAME, FIGURES, argv, environ, run, load)


if __name__ == "__main__":
    sys.exit(main())
