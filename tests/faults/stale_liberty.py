# Deliberate test bug, planted by the faults check of signoff run in a copy of the project: the committed
# typical Liberty is made stale by lengthening every delay of its tables by 10 %, as if the cells had changed
# after it was written. The rebuilt check must fail on it.
import re
from pathlib import Path

path = Path("lib/isotail_stscl_typ_1p20V_25C.lib")
text = path.read_text()


def longer(match):
    return '"' + ", ".join(f"{float(n) * 1.1:.6g}" for n in match.group(1).split(",")) + '"'


def stale(block):
    return block.group(1) + re.sub(r'"([^"]*)"', longer, block.group(2))


changed = re.sub(r"(cell_(?:rise|fall) \(delay_template\) \{.*?)(values \(.*?\);)", stale, text, flags=re.S)
if changed == text:
    raise SystemExit("no delay table to make stale")
path.write_text(changed)
