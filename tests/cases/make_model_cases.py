"""Write the model's parameter files from model bench runs.

Run from the project root after `signoff sim signoff/gavotte.toml model --corner X --out DIR`
at tt, ss and ff:

    python3 tests/cases/make_model_cases.py DIR_tt [DIR_ss] [DIR_ff]

Each DIR holds spec/model/<corner>/model_params.json, written by benches/model.py with the
cells' modification times as that run read them. The file is checked by
model.sampled.LoopParams and copied to tests/cases/model_<corner>.json. model_outside.json is
the tt file with every band's ring frequency multiplied by one factor, so that the slowest
band at the lowest hold level runs 5 % above 800 MHz: no band then contains a reference from
80 to 100 MHz between the hold levels, and calibration must fail.
"""

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
from model.sampled import LoopParams  # noqa: E402


def load(run_dir):
    found = sorted(Path(run_dir).glob("spec/model/*/model_params.json"))
    if len(found) != 1:
        raise SystemExit(f"{run_dir}: expected one spec/model/<corner>/model_params.json, "
                         f"found {len(found)}")
    data = json.loads(found[0].read_text())
    LoopParams.from_dict(data, str(found[0]))
    if "cells_seen" not in data:
        raise SystemExit(f"{found[0]}: no cells_seen (not written by benches/model.py)")
    return data


def main(argv):
    if not 1 <= len(argv) <= 3:
        raise SystemExit(__doc__)
    written = {}
    for run_dir in argv:
        data = load(run_dir)
        corner = data["corner"]
        data["generated_by"] = (f"signoff sim signoff/gavotte.toml model --corner {corner} "
                                f"--out {run_dir} (python3 benches/model.py); "
                                f"{data['cells_seen']}; copied by "
                                f"tests/cases/make_model_cases.py")
        if data.get("failures"):
            data["generated_by"] += ("; the run failed at a block step, and these are design "
                                     "values, not measured: " + ", ".join(data["design_values"]))
        path = HERE / f"model_{corner}.json"
        path.write_text(json.dumps(data, indent=1) + "\n")
        written[corner] = data
        print(f"wrote {path.name}")
    if "tt" not in written:
        raise SystemExit("no tt run given: model_outside.json is made from it")

    # Scale the tt ring so the slowest band at VL sits above 800 MHz
    outside = json.loads(json.dumps(written["tt"]))
    slowest = min(row[0] for row in outside["ring_hz"])
    factor = 1.05 * 800e6 / slowest
    outside["ring_hz"] = [[f * factor for f in row] for row in outside["ring_hz"]]
    outside["corner"] = "outside"
    outside["generated_by"] = (f"tests/cases/make_model_cases.py: the tt file (from "
                               f"{argv[0]}, python3 benches/model.py) with the ring scaled by "
                               f"{factor:.4f}; {written['tt']['cells_seen']}")
    LoopParams.from_dict(outside, "model_outside.json")
    (HERE / "model_outside.json").write_text(json.dumps(outside, indent=1) + "\n")
    print("wrote model_outside.json")


if __name__ == "__main__":
    main(sys.argv[1:])
