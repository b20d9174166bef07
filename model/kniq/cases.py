"""The committed block-parameter files (tests/cases/params_<corner>.json) for tests and scripts."""

import json
import pathlib

from kniq.dll import BlockParams

CASES = pathlib.Path(__file__).resolve().parents[2] / "tests" / "cases"


def case_params(corner="tt_0.70V_25C", **change):
    """BlockParams of the committed file of `corner`, with the given fields changed."""
    data = json.loads((CASES / f"params_{corner}.json").read_text())
    data.update(change)
    return BlockParams.from_dict(data)
