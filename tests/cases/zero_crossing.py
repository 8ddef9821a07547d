"""Writes nldm_zero_crossing.json beside it from the build's NLDM table of clkinv_4 A->Y,
output fall, at tt: the grid cell in which the delay changes sign, its corners and its
middle as the build measured them. Run from the project's root after 'make'."""
import json
import sys
from pathlib import Path

source = Path("build/nldm/clkinv_4/tt/A_Y.fall.json")
record = json.loads(source.read_text())
slews, loads, delay, transition = record["slews"], record["loads"], record["delay"], record["transition"]
middles = {(s, l): (d, t) for s, l, d, t, _ in record["middles"]}
for i in range(len(slews) - 1):
    for j in range(len(loads) - 1):
        corners = [delay[a][b] for a in (i, i + 1) for b in (j, j + 1)]
        if min(corners) < 0 < max(corners):
            cell = [slews[i], slews[i + 1], loads[j], loads[j + 1]]
            values = [[[slews[a], loads[b]], {"delay": delay[a][b], "transition": transition[a][b]}]
                      for a in (i, i + 1) for b in (j, j + 1)]
            point = ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            values.append([list(point), dict(zip(("delay", "transition"), middles[point]))])
            case = {"generator": "tests/cases/zero_crossing.py", "source": str(source), "cell": cell,
                    "share_left": record["share_left"], "values": values}
            Path(__file__).with_name("nldm_zero_crossing.json").write_text(json.dumps(case, indent=1) + "\n")
            sys.exit(0)
sys.exit("no grid cell of the table holds a change of sign of the delay")
