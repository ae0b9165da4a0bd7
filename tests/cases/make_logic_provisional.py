"""Write the logic bench's provisional model parameter files for ss, ff and outside.

Run from the project root: python3 tests/cases/make_logic_provisional.py

The logic bench reads tests/cases/model_<corner>.json, written by the model bench. Until the
model bench has written a corner's file, the bench reads logic_provisional_<corner>.json from
here instead. Each is model_tt.json with its ring table scaled band by band (geometrically
from band 0 to band 15) so that the fastest band at 1.2 V and the slowest at 0.5 V match the
README's range rows of that corner (run A, schematic). The outside file is the ff table made
1.6 times faster, so every band runs above 800 MHz at the 0.65 V hold level and no reference
from 80 to 100 MHz is contained.
"""

import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# Fastest band at 1.2 V and slowest band at 0.5 V, MHz (README, Results)
RANGE_MHZ = {"tt": (1198.7, 488.8), "ss": (884.7, 384.7), "ff": (1624.5, 585.2)}


def scaled(base, corner):
    ring = np.array(base["ring_hz"])
    vc = np.array(base["ring_vc_v"])
    fast = RANGE_MHZ[corner][0] * 1e6 / np.interp(1.2, vc, ring[0])
    slow = RANGE_MHZ[corner][1] * 1e6 / np.interp(0.5, vc, ring[-1])
    weights = np.linspace(0.0, 1.0, ring.shape[0])[:, None]
    out = dict(base)
    out["corner"] = corner
    out["ring_hz"] = (ring * fast ** (1 - weights) * slow ** weights).tolist()
    return out


def main():
    base = json.loads((HERE / "model_tt.json").read_text())
    files = {"ss": scaled(base, "ss"), "ff": scaled(base, "ff")}
    outside = dict(files["ff"])
    outside["corner"] = "outside"
    outside["ring_hz"] = (np.array(files["ff"]["ring_hz"]) * 1.6).tolist()
    files["outside"] = outside
    for name, data in files.items():
        data["generated_by"] = ("python3 tests/cases/make_logic_provisional.py (provisional "
                                f"{name} for the logic bench, from model_tt.json)")
        path = HERE / f"logic_provisional_{name}.json"
        path.write_text(json.dumps(data, indent=1) + "\n")
        print(f"wrote {path.name}")


if __name__ == "__main__":
    main()
